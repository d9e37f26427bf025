# Live input and side state of the kit rings as the first study table chose them

[maj3]
cell = {pin = "A", sides = {B = 1, C = 0}}
kit = {reference = "cot_maj3_1_ref_area", pin = "A", sides = {B = 1, C = 0}}

[xor2]
cell = {pin = "A", sides = {B = 1}}
kit = {reference = "sg13g2_xor2_1", pin = "A", sides = {B = 1}}
