# ROM bit tile with a bit value of 2
[[rom_bit]]
cell = "rom_bit_2"
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
w_um = 0.5
l_um = 0.13
code = ["2"]
