* Stand-in of the mirror without the IREF pin
.subckt body_mirror_pmos VDD VSS IN BODY OUT

* Input device
Rin VDD drain 1k
Vdrain drain IN 0

* Output copy
Fout VDD OUT Vdrain 1
.ends
