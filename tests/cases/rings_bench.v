// Ring oscillator block bench
`timescale 1ns/1ps

module rings_bench;
  localparam real SETTLE = 10;
  localparam real WINDOW = 100;

  reg en_maj3, en_xor2, en_th35;
  wire out_maj3, out_xor2, out_th35;

  cotally_block dut (.en_maj3(en_maj3), .en_xor2(en_xor2), .en_th35(en_th35), .out_maj3(out_maj3),
                     .out_xor2(out_xor2), .out_th35(out_th35));

  // Edges and unknown levels
  always @(posedge out_maj3) $display("rise maj3 %0.3f", $realtime);
  always @(posedge out_xor2) $display("rise xor2 %0.3f", $realtime);
  always @(posedge out_th35) $display("rise th35 %0.3f", $realtime);
  always @(out_maj3, out_xor2, out_th35)
    if (^{out_maj3, out_xor2, out_th35} === 1'bx)
      $display("unknown %0.3f %b %b %b", $realtime, out_maj3, out_xor2, out_th35);

  // Set the enables, let the rings settle, then watch
  task run(input string name, input maj3, input xor2, input th35);
    real start;
    begin
      en_maj3 = maj3;
      en_xor2 = xor2;
      en_th35 = th35;
      #(SETTLE) start = $realtime;
      #(WINDOW) $display("window %0s %0.3f %0.3f %b %b %b %b %b %b", name, start, $realtime, en_maj3, en_xor2,
                         en_th35, out_maj3, out_xor2, out_th35);
    end
  endtask

  initial begin
    en_maj3 = 0;
    en_xor2 = 0;
    en_th35 = 0;
    // Seed each enable stage at the level its low enable gives
    force dut.maj3_y_0 = 0;
    force dut.maj3_y_n_0 = 1;
    force dut.xor2_enable_y = 0;
    force dut.xor2_enable_y_n = 1;
    force dut.th35_y_0 = 0;
    force dut.th35_y_n_0 = 1;
    #20;
    release dut.maj3_y_0;
    release dut.maj3_y_n_0;
    release dut.xor2_enable_y;
    release dut.xor2_enable_y_n;
    release dut.th35_y_0;
    release dut.th35_y_n_0;
    $display("released %0.3f", $realtime);
    run("disabled", 0, 0, 0);
    run("maj3_enabled", 1, 0, 0);
    run("xor2_enabled", 0, 1, 0);
    run("xor2_stopped", 0, 0, 0);
    run("xor2_restarted", 0, 1, 0);
    run("th35_enabled", 0, 0, 1);
    $finish;
  end
endmodule
