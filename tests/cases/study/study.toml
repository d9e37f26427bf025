# Study configuration for the tests
wire_ff = 4.60
stages = 7
cycles = 6

[[cell]]
name = "cot_maj3_1"
references = ["cot_maj3_1_ref_area"]
stage_ns = {tt = 0.6, ss = 1.0, sf = 1.6}
live.A = {sides = {B = 1, C = 0}, enable = "B"}
live.C = {sides = {A = 1, B = 0}, enable = "A"}

[[cell]]
name = "cot_xor2_1"
references = ["sg13g2_xor2_1"]
stage_ns = {tt = 0.5, ss = 0.8, sf = 1.3}
live.A = {sides = {B = 1}, enable = "B"}

[[variant]]
cell = "cot_maj3_1"
name = "wide latch"
about = "latch W 0.40"
stick = "tests/cases/study/cot_maj3_1.stick"
rows = {"p 0.30" = "0.40"}
sizes = {latch_w = 0.40}
