* Stand-in of the mirror with output conductance for the vout bench
.subckt body_mirror_pmos VDD VSS IREF IN BODY OUT

* Input device
Rin VDD drain 1k
Vdrain drain IN 0
Vref IREF VSS 0

* Output copy
Fout VDD OUT Vdrain 1
Gout VDD OUT VDD OUT {gout}

* Bump halfway along the sweep
* The bump is zero at 0.3 V and at half supply across the output and equals bump halfway,
* which is a sweep point.
Bbump VDD OUT I = {bump} * 4 * (v(VDD) - v(OUT) - 0.3) * (v(OUT) - v(VDD) / 2) / (v(VDD) / 2 - 0.3)^2

* Inner nets that the benches' starting guesses name, each held by a resistor to VSS
Rvg vg VSS 1meg
Rvx vx VSS 1meg
Rvc vc VSS 1meg
.ends
