* rom_bit_1 in the form of an extracted netlist, cut off in its first wire
.subckt rom_bit_1 BL VSS WL
X0 BL__label2xt0 WL__label1xt0 VSS__label0xt1 VSS__label0xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Rw
