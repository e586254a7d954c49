* Stand-in of the mirror for the range bench
.subckt body_mirror_pmos VDD VSS IREF IN BODY OUT

* Input device
Rin VDD drain 100
Vdrain drain IN 0

* Output copied from IREF
* The output is k times the IREF current, so that an IREF that does not follow the input
* shows as a large ratio error.
Vref IREF VSS 0
Fout VDD OUT Vref {k * (1 + copy_error)}
Ioffset VDD OUT {offset}
Bsquare VDD OUT I = {square} * i(Vdrain)^2

* Inner nets that the benches' starting guesses name, each held by a resistor to VSS
Rvg vg VSS 1meg
Rvx vx VSS 1meg
Rvc vc VSS 1meg
.ends
