* a latched cell with its latch and output pMOS
.subckt cot_xor2_1 A A_N B B_N Y Y_N VDD VSS
X1 p q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 q p VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X3 Y p VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ends
