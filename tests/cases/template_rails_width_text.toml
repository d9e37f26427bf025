# cotally template variant: rails.width written as text
# Lengths are in um. Every generator reads its numbers from this file.

[row]
height = 2.94
site = "cotally7t"
site_width = 0.48
symmetry = "Y"

[tracks]
horizontal_layers = ["Metal1", "Metal3", "Metal5"]
horizontal_pitch = 0.42
horizontal_offset = 0.0
vertical_layers = ["Metal2", "Metal4"]
vertical_pitch = 0.48
vertical_offset = 0.24

[rails]
layer = "Metal1"
width = "0.30"

[nwell]
bottom = 1.30
top = 3.25
overhang = 0.31

[psd]
bottom = 1.30
top = 2.94

[nmos]
bottom = 0.30
top = 0.99

[pmos]
bottom = 1.61
top = 2.64

[gate_contact]
bottom = 1.13
top = 1.47

[edges]
active_to_side = 0.18
metal_to_side = 0.09

[devices]
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
length = 0.13

[taps]
cell = "cot_tap"
max_pitch = 40.0
ptie_bottom = 0.20
ptie_top = 0.60
ptie_psd_bottom = 0.16
ptie_psd_top = 0.80
ntie_bottom = 1.90
ntie_top = 2.34
ntie_psd_margin = 0.08
ntie_inset = 0.49

# Pin access for cells drawn from now on. A pin's access point is a Via1_XY or Via1_YX of the technology LEF,
# centred on a vertical track that the cell keeps free of its own Metal2, at a y on the router's grid.
# The cell's Metal2 stands only on other tracks, and its Metal3 only on the horizontal tracks inside the cell.
[pin_access]
router_pitch = 0.21
jog = 0.145
drawn_before = ["cot_th35_1.stick", "cot_xor2_1.stick", "cot_maj3_1_one_row.stick", "cot_maj3_1_pass040.stick",
                "cot_th35_1_pass040.stick", "cot_xor2_1_pass040.stick", "cot_maj3_1_input_first.stick",
                "cot_xor2_1_input_first.stick", "cot_maj3_1_two_rows.stick", "cot_th35_1_two_rows.stick"]

# Metal1 lines between two nMOS rows, stacked with the Metal1 space between them and the pads
[channel]
pin_row = 0.21
strap = 0.16

# Drawing rules of the kit that the generators use
[rules]
grid = 0.005
active_width = 0.15
active_space = 0.21
poly_width = 0.13
poly_space = 0.18
poly_endcap = 0.18
poly_to_active = 0.07
contact_size = 0.16
contact_space = 0.18
contact_in_active = 0.07
contact_in_poly = 0.07
poly_contact_to_active = 0.14
contact_to_gate = 0.11
active_extension = 0.23
metal1_width = 0.16
metal1_space = 0.18
metal1_contact_endcap = 0.05
metal1_area = 0.09
metal2_area = 0.144
metal3_area = 0.144
contact_pad_width = 0.31
via1_size = 0.19
via1_in_metal = 0.01
via1_endcap = 0.05
metal2_width = 0.20
metal2_space = 0.21
metal2_via1_enclosure = 0.005
via2_size = 0.19
via2_endcap = 0.05
via2_in_metal = 0.005
metal3_width = 0.20
metal3_space = 0.21
nwell_to_nactive = 0.31
nwell_over_pactive = 0.31
psd_over_pactive = 0.18
psd_to_nactive = 0.18
psd_width = 0.31
nwell_over_ntie = 0.24
nwell_to_ptie = 0.24
latchup_tie_distance = 20.0

# GDS layer and datatype of the kit
[layers]
Activ = [1, 0]
GatPoly = [5, 0]
Cont = [6, 0]
pSD = [14, 0]
NWell = [31, 0]
Metal1 = [8, 0]
Metal1_pin = [8, 2]
Metal1_text = [8, 25]
Via1 = [19, 0]
Metal2 = [10, 0]
Via2 = [29, 0]
Metal3 = [30, 0]
prBoundary = [189, 4]
