// Dual-rail array multiplier bench
`timescale 1ns/1ps

module multiplier_bench;
  parameter BITS = 8;
  parameter COUNT = 300;

  reg [BITS - 1:0] a, b;
  reg [2 * BITS - 1:0] operands [0:COUNT - 1];
  wire [2 * BITS - 1:0] p, p_n;
  integer index;

  multiplier dut (.a(a), .a_n(~a), .b(b), .b_n(~b), .p(p), .p_n(p_n));

  // Apply each operand pair and print both rails once they settle
  initial begin
    $readmemh("operands.hex", operands);
    for (index = 0; index < COUNT; index = index + 1) begin
      {a, b} = operands[index];
      #10 $display("product %b %b %b %b", a, b, p, p_n);
    end
    $finish;
  end
endmodule
