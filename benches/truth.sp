cotally truth tables

* Step per pattern, input edge and output load
.param tstep=5n tedge=50p load=3f

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Every step flips the outputs of every cell, so each pattern is written through the pass network
* against the latch. The first step only sets the latches and is not judged.

* cot_maj3_1 inputs: 111 000 011 001 101 010 110 100 111
va a 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {4*tstep} 0 {4*tstep+tedge} {vdd}
+ {5*tstep} {vdd} {5*tstep+tedge} 0 {6*tstep} 0 {6*tstep+tedge} {vdd})
vb b 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {2*tstep} 0 {2*tstep+tedge} {vdd}
+ {3*tstep} {vdd} {3*tstep+tedge} 0 {5*tstep} 0 {5*tstep+tedge} {vdd}
+ {7*tstep} {vdd} {7*tstep+tedge} 0 {8*tstep} 0 {8*tstep+tedge} {vdd})
vc c 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {2*tstep} 0 {2*tstep+tedge} {vdd}
+ {5*tstep} {vdd} {5*tstep+tedge} 0 {8*tstep} 0 {8*tstep+tedge} {vdd})
ba_n a_n 0 v={vdd}-v(a)
bb_n b_n 0 v={vdd}-v(b)
bc_n c_n 0 v={vdd}-v(c)

* cot_xor2_1 inputs: 11 01 00 10 11 01 00 10 11
vxor_a xor_a 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {3*tstep} 0 {3*tstep+tedge} {vdd}
+ {5*tstep} {vdd} {5*tstep+tedge} 0 {7*tstep} 0 {7*tstep+tedge} {vdd})
vxor_b xor_b 0 pwl(0 {vdd} {2*tstep} {vdd} {2*tstep+tedge} 0 {4*tstep} 0 {4*tstep+tedge} {vdd}
+ {6*tstep} {vdd} {6*tstep+tedge} 0 {8*tstep} 0 {8*tstep+tedge} {vdd})
bxor_a_n xor_a_n 0 v={vdd}-v(xor_a)
bxor_b_n xor_b_n 0 v={vdd}-v(xor_b)

* cot_th35_1 inputs: 11111 01000 01101 01001 01011 01010 01111 00110 01110 00010 11110 11000 11001 10001 10101 10100 10110
* 10010 10011 00011 00111 00101 10111 00100 11100 01100 11101 00001 11011 10000 11010 00000 11111
* After the setting step each of the 32 patterns comes once, and most steps move one or two inputs.
vth35_a th35_a 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {10*tstep} 0 {10*tstep+tedge} {vdd}
+ {19*tstep} {vdd} {19*tstep+tedge} 0 {22*tstep} 0 {22*tstep+tedge} {vdd}
+ {23*tstep} {vdd} {23*tstep+tedge} 0 {24*tstep} 0 {24*tstep+tedge} {vdd}
+ {25*tstep} {vdd} {25*tstep+tedge} 0 {26*tstep} 0 {26*tstep+tedge} {vdd}
+ {27*tstep} {vdd} {27*tstep+tedge} 0 {28*tstep} 0 {28*tstep+tedge} {vdd}
+ {31*tstep} {vdd} {31*tstep+tedge} 0 {32*tstep} 0 {32*tstep+tedge} {vdd})
vth35_b th35_b 0 pwl(0 {vdd} {7*tstep} {vdd} {7*tstep+tedge} 0 {8*tstep} 0 {8*tstep+tedge} {vdd}
+ {9*tstep} {vdd} {9*tstep+tedge} 0 {10*tstep} 0 {10*tstep+tedge} {vdd}
+ {13*tstep} {vdd} {13*tstep+tedge} 0 {24*tstep} 0 {24*tstep+tedge} {vdd}
+ {27*tstep} {vdd} {27*tstep+tedge} 0 {28*tstep} 0 {28*tstep+tedge} {vdd}
+ {29*tstep} {vdd} {29*tstep+tedge} 0 {30*tstep} 0 {30*tstep+tedge} {vdd}
+ {31*tstep} {vdd} {31*tstep+tedge} 0 {32*tstep} 0 {32*tstep+tedge} {vdd})
vth35_c th35_c 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {2*tstep} 0 {2*tstep+tedge} {vdd}
+ {3*tstep} {vdd} {3*tstep+tedge} 0 {6*tstep} 0 {6*tstep+tedge} {vdd}
+ {9*tstep} {vdd} {9*tstep+tedge} 0 {10*tstep} 0 {10*tstep+tedge} {vdd}
+ {11*tstep} {vdd} {11*tstep+tedge} 0 {14*tstep} 0 {14*tstep+tedge} {vdd}
+ {17*tstep} {vdd} {17*tstep+tedge} 0 {20*tstep} 0 {20*tstep+tedge} {vdd}
+ {27*tstep} {vdd} {27*tstep+tedge} 0 {32*tstep} 0 {32*tstep+tedge} {vdd})
vth35_d th35_d 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {4*tstep} 0 {4*tstep+tedge} {vdd}
+ {11*tstep} {vdd} {11*tstep+tedge} 0 {16*tstep} 0 {16*tstep+tedge} {vdd}
+ {21*tstep} {vdd} {21*tstep+tedge} 0 {22*tstep} 0 {22*tstep+tedge} {vdd}
+ {23*tstep} {vdd} {23*tstep+tedge} 0 {28*tstep} 0 {28*tstep+tedge} {vdd}
+ {29*tstep} {vdd} {29*tstep+tedge} 0 {30*tstep} 0 {30*tstep+tedge} {vdd}
+ {31*tstep} {vdd} {31*tstep+tedge} 0 {32*tstep} 0 {32*tstep+tedge} {vdd})
vth35_e th35_e 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {2*tstep} 0 {2*tstep+tedge} {vdd}
+ {5*tstep} {vdd} {5*tstep+tedge} 0 {6*tstep} 0 {6*tstep+tedge} {vdd}
+ {7*tstep} {vdd} {7*tstep+tedge} 0 {12*tstep} 0 {12*tstep+tedge} {vdd}
+ {15*tstep} {vdd} {15*tstep+tedge} 0 {18*tstep} 0 {18*tstep+tedge} {vdd}
+ {23*tstep} {vdd} {23*tstep+tedge} 0 {26*tstep} 0 {26*tstep+tedge} {vdd}
+ {29*tstep} {vdd} {29*tstep+tedge} 0 {32*tstep} 0 {32*tstep+tedge} {vdd})
bth35_a_n th35_a_n 0 v={vdd}-v(th35_a)
bth35_b_n th35_b_n 0 v={vdd}-v(th35_b)
bth35_c_n th35_c_n 0 v={vdd}-v(th35_c)
bth35_d_n th35_d_n 0 v={vdd}-v(th35_d)
bth35_e_n th35_e_n 0 v={vdd}-v(th35_e)

* Cells under test
xmaj3 a a_n b b_n c c_n maj3_y maj3_y_n vdd vss cot_maj3_1
xxor2 xor_a xor_a_n xor_b xor_b_n xor2_y xor2_y_n vdd vss cot_xor2_1
xth35 th35_a th35_a_n th35_b th35_b_n th35_c th35_c_n th35_d th35_d_n th35_e th35_e_n
+ th35_y th35_y_n vdd vss cot_th35_1

* Loads
cmaj3_y maj3_y vss {load}
cmaj3_y_n maj3_y_n vss {load}
cxor2_y xor2_y vss {load}
cxor2_y_n xor2_y_n vss {load}
cth35_y th35_y vss {load}
cth35_y_n th35_y_n vss {load}

.tran 10p {33*tstep+tedge}

* cot_maj3_1 outputs at the end of each step, Y high on even steps
.meas tran maj3_y1 find v(maj3_y) at={2*tstep}
.meas tran maj3_y_n1 find v(maj3_y_n) at={2*tstep}
.meas tran maj3_fail1 param='max(maj3_y1 > 0.1*vdd, maj3_y_n1 < 0.9*vdd)'
.meas tran maj3_y2 find v(maj3_y) at={3*tstep}
.meas tran maj3_y_n2 find v(maj3_y_n) at={3*tstep}
.meas tran maj3_fail2 param='max(maj3_y2 < 0.9*vdd, maj3_y_n2 > 0.1*vdd)'
.meas tran maj3_y3 find v(maj3_y) at={4*tstep}
.meas tran maj3_y_n3 find v(maj3_y_n) at={4*tstep}
.meas tran maj3_fail3 param='max(maj3_y3 > 0.1*vdd, maj3_y_n3 < 0.9*vdd)'
.meas tran maj3_y4 find v(maj3_y) at={5*tstep}
.meas tran maj3_y_n4 find v(maj3_y_n) at={5*tstep}
.meas tran maj3_fail4 param='max(maj3_y4 < 0.9*vdd, maj3_y_n4 > 0.1*vdd)'
.meas tran maj3_y5 find v(maj3_y) at={6*tstep}
.meas tran maj3_y_n5 find v(maj3_y_n) at={6*tstep}
.meas tran maj3_fail5 param='max(maj3_y5 > 0.1*vdd, maj3_y_n5 < 0.9*vdd)'
.meas tran maj3_y6 find v(maj3_y) at={7*tstep}
.meas tran maj3_y_n6 find v(maj3_y_n) at={7*tstep}
.meas tran maj3_fail6 param='max(maj3_y6 < 0.9*vdd, maj3_y_n6 > 0.1*vdd)'
.meas tran maj3_y7 find v(maj3_y) at={8*tstep}
.meas tran maj3_y_n7 find v(maj3_y_n) at={8*tstep}
.meas tran maj3_fail7 param='max(maj3_y7 > 0.1*vdd, maj3_y_n7 < 0.9*vdd)'
.meas tran maj3_y8 find v(maj3_y) at={9*tstep}
.meas tran maj3_y_n8 find v(maj3_y_n) at={9*tstep}
.meas tran maj3_fail8 param='max(maj3_y8 < 0.9*vdd, maj3_y_n8 > 0.1*vdd)'

* Failing cot_maj3_1 patterns
.meas tran maj3_failing_patterns param='maj3_fail1 + maj3_fail2 + maj3_fail3 + maj3_fail4 +
+ maj3_fail5 + maj3_fail6 + maj3_fail7 + maj3_fail8'

* cot_xor2_1 outputs at the end of each step, Y high on odd steps
.meas tran xor2_y1 find v(xor2_y) at={2*tstep}
.meas tran xor2_y_n1 find v(xor2_y_n) at={2*tstep}
.meas tran xor2_fail1 param='max(xor2_y1 < 0.9*vdd, xor2_y_n1 > 0.1*vdd)'
.meas tran xor2_y2 find v(xor2_y) at={3*tstep}
.meas tran xor2_y_n2 find v(xor2_y_n) at={3*tstep}
.meas tran xor2_fail2 param='max(xor2_y2 > 0.1*vdd, xor2_y_n2 < 0.9*vdd)'
.meas tran xor2_y3 find v(xor2_y) at={4*tstep}
.meas tran xor2_y_n3 find v(xor2_y_n) at={4*tstep}
.meas tran xor2_fail3 param='max(xor2_y3 < 0.9*vdd, xor2_y_n3 > 0.1*vdd)'
.meas tran xor2_y4 find v(xor2_y) at={5*tstep}
.meas tran xor2_y_n4 find v(xor2_y_n) at={5*tstep}
.meas tran xor2_fail4 param='max(xor2_y4 > 0.1*vdd, xor2_y_n4 < 0.9*vdd)'
.meas tran xor2_y5 find v(xor2_y) at={6*tstep}
.meas tran xor2_y_n5 find v(xor2_y_n) at={6*tstep}
.meas tran xor2_fail5 param='max(xor2_y5 < 0.9*vdd, xor2_y_n5 > 0.1*vdd)'
.meas tran xor2_y6 find v(xor2_y) at={7*tstep}
.meas tran xor2_y_n6 find v(xor2_y_n) at={7*tstep}
.meas tran xor2_fail6 param='max(xor2_y6 > 0.1*vdd, xor2_y_n6 < 0.9*vdd)'
.meas tran xor2_y7 find v(xor2_y) at={8*tstep}
.meas tran xor2_y_n7 find v(xor2_y_n) at={8*tstep}
.meas tran xor2_fail7 param='max(xor2_y7 < 0.9*vdd, xor2_y_n7 > 0.1*vdd)'
.meas tran xor2_y8 find v(xor2_y) at={9*tstep}
.meas tran xor2_y_n8 find v(xor2_y_n) at={9*tstep}
.meas tran xor2_fail8 param='max(xor2_y8 > 0.1*vdd, xor2_y_n8 < 0.9*vdd)'

* Failing cot_xor2_1 patterns, each seen twice and counted once
.meas tran xor2_failing_patterns param='max(xor2_fail1, xor2_fail5) + max(xor2_fail2, xor2_fail6) +
+ max(xor2_fail3, xor2_fail7) + max(xor2_fail4, xor2_fail8)'

* cot_th35_1 outputs at the end of each step, Y high on even steps
.meas tran th35_y1 find v(th35_y) at={2*tstep}
.meas tran th35_y_n1 find v(th35_y_n) at={2*tstep}
.meas tran th35_fail1 param='max(th35_y1 > 0.1*vdd, th35_y_n1 < 0.9*vdd)'
.meas tran th35_y2 find v(th35_y) at={3*tstep}
.meas tran th35_y_n2 find v(th35_y_n) at={3*tstep}
.meas tran th35_fail2 param='max(th35_y2 < 0.9*vdd, th35_y_n2 > 0.1*vdd)'
.meas tran th35_y3 find v(th35_y) at={4*tstep}
.meas tran th35_y_n3 find v(th35_y_n) at={4*tstep}
.meas tran th35_fail3 param='max(th35_y3 > 0.1*vdd, th35_y_n3 < 0.9*vdd)'
.meas tran th35_y4 find v(th35_y) at={5*tstep}
.meas tran th35_y_n4 find v(th35_y_n) at={5*tstep}
.meas tran th35_fail4 param='max(th35_y4 < 0.9*vdd, th35_y_n4 > 0.1*vdd)'
.meas tran th35_y5 find v(th35_y) at={6*tstep}
.meas tran th35_y_n5 find v(th35_y_n) at={6*tstep}
.meas tran th35_fail5 param='max(th35_y5 > 0.1*vdd, th35_y_n5 < 0.9*vdd)'
.meas tran th35_y6 find v(th35_y) at={7*tstep}
.meas tran th35_y_n6 find v(th35_y_n) at={7*tstep}
.meas tran th35_fail6 param='max(th35_y6 < 0.9*vdd, th35_y_n6 > 0.1*vdd)'
.meas tran th35_y7 find v(th35_y) at={8*tstep}
.meas tran th35_y_n7 find v(th35_y_n) at={8*tstep}
.meas tran th35_fail7 param='max(th35_y7 > 0.1*vdd, th35_y_n7 < 0.9*vdd)'
.meas tran th35_y8 find v(th35_y) at={9*tstep}
.meas tran th35_y_n8 find v(th35_y_n) at={9*tstep}
.meas tran th35_fail8 param='max(th35_y8 < 0.9*vdd, th35_y_n8 > 0.1*vdd)'
.meas tran th35_y9 find v(th35_y) at={10*tstep}
.meas tran th35_y_n9 find v(th35_y_n) at={10*tstep}
.meas tran th35_fail9 param='max(th35_y9 > 0.1*vdd, th35_y_n9 < 0.9*vdd)'
.meas tran th35_y10 find v(th35_y) at={11*tstep}
.meas tran th35_y_n10 find v(th35_y_n) at={11*tstep}
.meas tran th35_fail10 param='max(th35_y10 < 0.9*vdd, th35_y_n10 > 0.1*vdd)'
.meas tran th35_y11 find v(th35_y) at={12*tstep}
.meas tran th35_y_n11 find v(th35_y_n) at={12*tstep}
.meas tran th35_fail11 param='max(th35_y11 > 0.1*vdd, th35_y_n11 < 0.9*vdd)'
.meas tran th35_y12 find v(th35_y) at={13*tstep}
.meas tran th35_y_n12 find v(th35_y_n) at={13*tstep}
.meas tran th35_fail12 param='max(th35_y12 < 0.9*vdd, th35_y_n12 > 0.1*vdd)'
.meas tran th35_y13 find v(th35_y) at={14*tstep}
.meas tran th35_y_n13 find v(th35_y_n) at={14*tstep}
.meas tran th35_fail13 param='max(th35_y13 > 0.1*vdd, th35_y_n13 < 0.9*vdd)'
.meas tran th35_y14 find v(th35_y) at={15*tstep}
.meas tran th35_y_n14 find v(th35_y_n) at={15*tstep}
.meas tran th35_fail14 param='max(th35_y14 < 0.9*vdd, th35_y_n14 > 0.1*vdd)'
.meas tran th35_y15 find v(th35_y) at={16*tstep}
.meas tran th35_y_n15 find v(th35_y_n) at={16*tstep}
.meas tran th35_fail15 param='max(th35_y15 > 0.1*vdd, th35_y_n15 < 0.9*vdd)'
.meas tran th35_y16 find v(th35_y) at={17*tstep}
.meas tran th35_y_n16 find v(th35_y_n) at={17*tstep}
.meas tran th35_fail16 param='max(th35_y16 < 0.9*vdd, th35_y_n16 > 0.1*vdd)'
.meas tran th35_y17 find v(th35_y) at={18*tstep}
.meas tran th35_y_n17 find v(th35_y_n) at={18*tstep}
.meas tran th35_fail17 param='max(th35_y17 > 0.1*vdd, th35_y_n17 < 0.9*vdd)'
.meas tran th35_y18 find v(th35_y) at={19*tstep}
.meas tran th35_y_n18 find v(th35_y_n) at={19*tstep}
.meas tran th35_fail18 param='max(th35_y18 < 0.9*vdd, th35_y_n18 > 0.1*vdd)'
.meas tran th35_y19 find v(th35_y) at={20*tstep}
.meas tran th35_y_n19 find v(th35_y_n) at={20*tstep}
.meas tran th35_fail19 param='max(th35_y19 > 0.1*vdd, th35_y_n19 < 0.9*vdd)'
.meas tran th35_y20 find v(th35_y) at={21*tstep}
.meas tran th35_y_n20 find v(th35_y_n) at={21*tstep}
.meas tran th35_fail20 param='max(th35_y20 < 0.9*vdd, th35_y_n20 > 0.1*vdd)'
.meas tran th35_y21 find v(th35_y) at={22*tstep}
.meas tran th35_y_n21 find v(th35_y_n) at={22*tstep}
.meas tran th35_fail21 param='max(th35_y21 > 0.1*vdd, th35_y_n21 < 0.9*vdd)'
.meas tran th35_y22 find v(th35_y) at={23*tstep}
.meas tran th35_y_n22 find v(th35_y_n) at={23*tstep}
.meas tran th35_fail22 param='max(th35_y22 < 0.9*vdd, th35_y_n22 > 0.1*vdd)'
.meas tran th35_y23 find v(th35_y) at={24*tstep}
.meas tran th35_y_n23 find v(th35_y_n) at={24*tstep}
.meas tran th35_fail23 param='max(th35_y23 > 0.1*vdd, th35_y_n23 < 0.9*vdd)'
.meas tran th35_y24 find v(th35_y) at={25*tstep}
.meas tran th35_y_n24 find v(th35_y_n) at={25*tstep}
.meas tran th35_fail24 param='max(th35_y24 < 0.9*vdd, th35_y_n24 > 0.1*vdd)'
.meas tran th35_y25 find v(th35_y) at={26*tstep}
.meas tran th35_y_n25 find v(th35_y_n) at={26*tstep}
.meas tran th35_fail25 param='max(th35_y25 > 0.1*vdd, th35_y_n25 < 0.9*vdd)'
.meas tran th35_y26 find v(th35_y) at={27*tstep}
.meas tran th35_y_n26 find v(th35_y_n) at={27*tstep}
.meas tran th35_fail26 param='max(th35_y26 < 0.9*vdd, th35_y_n26 > 0.1*vdd)'
.meas tran th35_y27 find v(th35_y) at={28*tstep}
.meas tran th35_y_n27 find v(th35_y_n) at={28*tstep}
.meas tran th35_fail27 param='max(th35_y27 > 0.1*vdd, th35_y_n27 < 0.9*vdd)'
.meas tran th35_y28 find v(th35_y) at={29*tstep}
.meas tran th35_y_n28 find v(th35_y_n) at={29*tstep}
.meas tran th35_fail28 param='max(th35_y28 < 0.9*vdd, th35_y_n28 > 0.1*vdd)'
.meas tran th35_y29 find v(th35_y) at={30*tstep}
.meas tran th35_y_n29 find v(th35_y_n) at={30*tstep}
.meas tran th35_fail29 param='max(th35_y29 > 0.1*vdd, th35_y_n29 < 0.9*vdd)'
.meas tran th35_y30 find v(th35_y) at={31*tstep}
.meas tran th35_y_n30 find v(th35_y_n) at={31*tstep}
.meas tran th35_fail30 param='max(th35_y30 < 0.9*vdd, th35_y_n30 > 0.1*vdd)'
.meas tran th35_y31 find v(th35_y) at={32*tstep}
.meas tran th35_y_n31 find v(th35_y_n) at={32*tstep}
.meas tran th35_fail31 param='max(th35_y31 > 0.1*vdd, th35_y_n31 < 0.9*vdd)'
.meas tran th35_y32 find v(th35_y) at={33*tstep}
.meas tran th35_y_n32 find v(th35_y_n) at={33*tstep}
.meas tran th35_fail32 param='max(th35_y32 < 0.9*vdd, th35_y_n32 > 0.1*vdd)'

* Failing cot_th35_1 patterns
.meas tran th35_failing_patterns param='th35_fail1 + th35_fail2 + th35_fail3 + th35_fail4 +
+ th35_fail5 + th35_fail6 + th35_fail7 + th35_fail8 +
+ th35_fail9 + th35_fail10 + th35_fail11 + th35_fail12 +
+ th35_fail13 + th35_fail14 + th35_fail15 + th35_fail16 +
+ th35_fail17 + th35_fail18 + th35_fail19 + th35_fail20 +
+ th35_fail21 + th35_fail22 + th35_fail23 + th35_fail24 +
+ th35_fail25 + th35_fail26 + th35_fail27 + th35_fail28 +
+ th35_fail29 + th35_fail30 + th35_fail31 + th35_fail32'

.end
