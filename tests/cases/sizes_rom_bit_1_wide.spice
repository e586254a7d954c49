* rom_bit_1 in the form of an extracted netlist, with W raised by 10 nm
.subckt rom_bit_1 BL VSS WL
X0 BL__label2xt0 WL__label1xt0 VSS__label0xt1 VSS__label0xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.51u l=0.13u pre_layout=0
Rw0 BL BL__label2xt0 26.0
Rw1 WL WL__label1xt0 15.0
Rw2 VSS VSS__label0xt1 17.6
Rw3 VSS VSS__label0xt0 2069.0
Cw0 BL__label2xt0 VSS 4.3e-16
.ends rom_bit_1
