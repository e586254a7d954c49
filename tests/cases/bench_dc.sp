* Linear stand-in of the mirror for the dc and mc benches
.subckt body_mirror_pmos VDD VSS IREF IN BODY OUT

* Input drop
* The drop is a B source rather than a resistor so that rin can be negative and the
* largest drop can sit at the low end of the sweep.
Bin VDD drain V = {vin0} + {rin} * i(Vdrain)
Vdrain drain IN 0

* Body current out of BODY
Ibody VDD BODY {ibody}

* Output copy
Fout VDD OUT Vdrain {gain}
Ioffset VDD OUT {offset}
Gout VDD OUT VDD OUT {gout}

* Bias generator
Vref IREF VSS 0
Ibias VDD VSS {bias0}
Fbias VDD VSS Vdrain {bias_share}
.ends
