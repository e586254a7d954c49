# Matched pair with an odd unit count
[matched_pair]
cell = "matched_pair"
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
units = 3
w_um = 2.0
l_um = 0.5
