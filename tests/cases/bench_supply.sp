* Stand-in of the mirror with supply dependence for the supply bench
.subckt body_mirror_pmos VDD VSS IREF IN BODY OUT

* Input device
Rin VDD drain 1k
Vdrain drain IN 0
Vref IREF VSS 0

* Output copy
Fout VDD OUT Vdrain 1

* Supply dependence
* The bump is zero at 0.9 V and 1.32 V and equals bump at 1.11 V, which is a sweep point.
Bsupply VDD OUT I = {slope} * (v(VDD) - 1.2) + {bump} * (1 - ((v(VDD) - 1.11) / 0.21)^2)

* Inner nets that the benches' starting guesses name, each held by a resistor to VSS
Rvg vg VSS 1meg
Rvx vx VSS 1meg
Rvc vc VSS 1meg
.ends
