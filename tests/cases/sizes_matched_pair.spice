* matched_pair in the form of an extracted netlist, fingers one by one, source and drain swapped on some
.subckt matched_pair DA DB GA GB S VSS
X0 DA__label0xt2 GA S VSS__label5xt3 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 VSS__label5xt15 VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.5u pre_layout=0
X2 S GA DA VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X3 S GB__label3xt1 DB VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 DB GB__label3xt1 S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X5 S GA DA VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X6 VSS VSS VSS VSS__label5xt9 sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.5u pre_layout=0
X7 DA GA S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X8 DB GB S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X9 S GB DB VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
Rw0 DA DA__label0xt2 12.0
Rw1 GB GB__label3xt1 30.5
Rw2 VSS VSS__label5xt3 8.1
Rw3 VSS__label5xt3 VSS__label5xt15 4.4
Rw4 VSS VSS__label5xt9 6.2
Cw0 DA S 1.2e-15
.ends matched_pair
