cotally latch swing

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

* cot_th35_1 inputs: 00000 11111 01100 11010 01001 10110 00101 10011 01010 11100 00110 11001 00011 10101 00000
* From 01100 to 10101, B to E hold two ones and A decides, so P and Q are written through all five stages.
vth35_a th35_a 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {2*tstep} {vdd} {2*tstep+tedge} 0
+ {3*tstep} 0 {3*tstep+tedge} {vdd} {4*tstep} {vdd} {4*tstep+tedge} 0
+ {5*tstep} 0 {5*tstep+tedge} {vdd} {6*tstep} {vdd} {6*tstep+tedge} 0
+ {7*tstep} 0 {7*tstep+tedge} {vdd} {8*tstep} {vdd} {8*tstep+tedge} 0
+ {9*tstep} 0 {9*tstep+tedge} {vdd} {10*tstep} {vdd} {10*tstep+tedge} 0
+ {11*tstep} 0 {11*tstep+tedge} {vdd} {12*tstep} {vdd} {12*tstep+tedge} 0
+ {13*tstep} 0 {13*tstep+tedge} {vdd} {14*tstep} {vdd} {14*tstep+tedge} 0)
vth35_b th35_b 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {5*tstep} {vdd} {5*tstep+tedge} 0
+ {8*tstep} 0 {8*tstep+tedge} {vdd} {10*tstep} {vdd} {10*tstep+tedge} 0
+ {11*tstep} 0 {11*tstep+tedge} {vdd} {12*tstep} {vdd} {12*tstep+tedge} 0)
vth35_c th35_c 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {3*tstep} {vdd} {3*tstep+tedge} 0
+ {5*tstep} 0 {5*tstep+tedge} {vdd} {7*tstep} {vdd} {7*tstep+tedge} 0
+ {9*tstep} 0 {9*tstep+tedge} {vdd} {11*tstep} {vdd} {11*tstep+tedge} 0
+ {13*tstep} 0 {13*tstep+tedge} {vdd} {14*tstep} {vdd} {14*tstep+tedge} 0)
vth35_d th35_d 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {2*tstep} {vdd} {2*tstep+tedge} 0
+ {3*tstep} 0 {3*tstep+tedge} {vdd} {4*tstep} {vdd} {4*tstep+tedge} 0
+ {5*tstep} 0 {5*tstep+tedge} {vdd} {6*tstep} {vdd} {6*tstep+tedge} 0
+ {7*tstep} 0 {7*tstep+tedge} {vdd} {9*tstep} {vdd} {9*tstep+tedge} 0
+ {10*tstep} 0 {10*tstep+tedge} {vdd} {11*tstep} {vdd} {11*tstep+tedge} 0
+ {12*tstep} 0 {12*tstep+tedge} {vdd} {13*tstep} {vdd} {13*tstep+tedge} 0)
vth35_e th35_e 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {2*tstep} {vdd} {2*tstep+tedge} 0
+ {4*tstep} 0 {4*tstep+tedge} {vdd} {5*tstep} {vdd} {5*tstep+tedge} 0
+ {6*tstep} 0 {6*tstep+tedge} {vdd} {8*tstep} {vdd} {8*tstep+tedge} 0
+ {11*tstep} 0 {11*tstep+tedge} {vdd} {14*tstep} {vdd} {14*tstep+tedge} 0)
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

.tran 10p {15*tstep+tedge}

* cot_maj3_1 high node at the end of each step, P on even steps
.meas tran maj3_q1 find v(xmaj3.q) at={2*tstep}
.meas tran maj3_p2 find v(xmaj3.p) at={3*tstep}
.meas tran maj3_q3 find v(xmaj3.q) at={4*tstep}
.meas tran maj3_p4 find v(xmaj3.p) at={5*tstep}
.meas tran maj3_q5 find v(xmaj3.q) at={6*tstep}
.meas tran maj3_p6 find v(xmaj3.p) at={7*tstep}
.meas tran maj3_q7 find v(xmaj3.q) at={8*tstep}
.meas tran maj3_p8 find v(xmaj3.p) at={9*tstep}
.meas tran maj3_high_pct param='100/vdd*min(min(min(maj3_q1, maj3_p2), min(maj3_q3, maj3_p4)),
+ min(min(maj3_q5, maj3_p6), min(maj3_q7, maj3_p8)))'

* cot_xor2_1 high node at the end of each step, P on odd steps
.meas tran xor2_p1 find v(xxor2.p) at={2*tstep}
.meas tran xor2_q2 find v(xxor2.q) at={3*tstep}
.meas tran xor2_p3 find v(xxor2.p) at={4*tstep}
.meas tran xor2_q4 find v(xxor2.q) at={5*tstep}
.meas tran xor2_p5 find v(xxor2.p) at={6*tstep}
.meas tran xor2_q6 find v(xxor2.q) at={7*tstep}
.meas tran xor2_p7 find v(xxor2.p) at={8*tstep}
.meas tran xor2_q8 find v(xxor2.q) at={9*tstep}
.meas tran xor2_high_pct param='100/vdd*min(min(min(xor2_p1, xor2_q2), min(xor2_p3, xor2_q4)),
+ min(min(xor2_p5, xor2_q6), min(xor2_p7, xor2_q8)))'

* cot_th35_1 high node at the end of each step, P on odd steps
.meas tran th35_p1 find v(xth35.p) at={2*tstep}
.meas tran th35_q2 find v(xth35.q) at={3*tstep}
.meas tran th35_p3 find v(xth35.p) at={4*tstep}
.meas tran th35_q4 find v(xth35.q) at={5*tstep}
.meas tran th35_p5 find v(xth35.p) at={6*tstep}
.meas tran th35_q6 find v(xth35.q) at={7*tstep}
.meas tran th35_p7 find v(xth35.p) at={8*tstep}
.meas tran th35_q8 find v(xth35.q) at={9*tstep}
.meas tran th35_p9 find v(xth35.p) at={10*tstep}
.meas tran th35_q10 find v(xth35.q) at={11*tstep}
.meas tran th35_p11 find v(xth35.p) at={12*tstep}
.meas tran th35_q12 find v(xth35.q) at={13*tstep}
.meas tran th35_p13 find v(xth35.p) at={14*tstep}
.meas tran th35_q14 find v(xth35.q) at={15*tstep}
.meas tran th35_high_pct param='100/vdd*min(min(min(min(th35_p1, th35_q2), min(th35_p3, th35_q4)),
+ min(min(th35_p5, th35_q6), min(th35_p7, th35_q8))), min(min(min(th35_p9, th35_q10), min(th35_p11, th35_q12)),
+ min(th35_p13, th35_q14)))'

.end
