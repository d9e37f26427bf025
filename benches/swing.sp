cotally latch swing

* Step per pattern, input edge and output load
.param tstep=5n tedge=50p load=3f

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Every step flips the outputs of both cells, so each pattern is written through the pass network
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

* Cells under test
xmaj3 a a_n b b_n c c_n maj3_y maj3_y_n vdd vss cot_maj3_1
xxor2 xor_a xor_a_n xor_b xor_b_n xor2_y xor2_y_n vdd vss cot_xor2_1

* Loads
cmaj3_y maj3_y vss {load}
cmaj3_y_n maj3_y_n vss {load}
cxor2_y xor2_y vss {load}
cxor2_y_n xor2_y_n vss {load}

.tran 10p {9*tstep+tedge}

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

.end
