* rom_bit_2x2 in the form of an extracted netlist, with its nets in labelled pieces
.subckt rom_bit_2x2 BL0 BL1 VSS WL0 WL1
X0 BL0__label3xt0 WL0__label1xt0 VSS__label0xt1 VSS__label0xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 BL1__label4xt0 WL1__label2xt0 VSS__label0xt4 VSS__label0xt2 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 d01 WL0__label1xt0 VSS__label0xt3 VSS__label0xt2 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 d10 WL1__label2xt0 VSS__label0xt5 VSS__label0xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Rw0 BL1 BL1__label4xt0 26.3
Rw1 WL1 WL1__label2xt0 7.6
Rw2 BL0 BL0__label3xt0 26.4
Rw3 WL0 WL0__label1xt0 7.6
Rw4 VSS__label0xn6 VSS__label0xt0 121.3
Rw5 VSS VSS__label0xn6 26.4
Rw6 VSS VSS__label0xt1 2608.9
Rw7 VSS VSS__label0xt2 176.7
Rw8 VSS VSS__label0xt3 588.1
Rw9 VSS VSS__label0xt4 17.8
Rw10 VSS VSS__label0xt5 18.4
Cw0 BL0__label3xt0 VSS 4.3e-16
.ends rom_bit_2x2
