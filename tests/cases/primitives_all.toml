# Every primitive at a size of its own
[matched_pair]
cell = "matched_pair"
kit = "ihp-sg13g2"
device = "sg13_lv_pmos"
units = 2
w_um = 1.0
l_um = 0.3

[resistor_array]
cell = "resistor_array"
kit = "ihp-sg13g2"
units = 3
w_um = 1.0
l_um = 5.0
bends = 0
join = "parallel"

[[rom_bit]]
cell = "rom_bit_1x3"
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
w_um = 0.5
l_um = 0.13
code = ["101"]
