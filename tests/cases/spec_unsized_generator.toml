[mirror]
cell = "body_mirror_pmos"
kit = "ihp-sg13g2"
device = "sg13_lv_pmos"
generator_device = "sg13_lv_pmos"
sink_device = "sg13_lv_nmos"
isat_ua = 5.0
input_min_ua = 5.0
input_max_ua = 50.0
vdd_min = 0.9
vdd_max = 1.32
temp_min = -40.0
temp_max = 125.0
corners = ["tt", "ss", "ff", "sf", "fs"]
m = 40
n = 100
tail_ratio = 10.0
k = 26
j = 3
unit_w_um = 6.0
unit_l_um = 5.4
sink_w_um = 0.3
sink_l_um = 10.0
