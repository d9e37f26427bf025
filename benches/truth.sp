cotally truth tables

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

.end
