* ports of an extracted cot_maj3_1
.subckt cot_maj3_1 A A_N B B_N C C_N Y Y_N VDD VSS
.ends
