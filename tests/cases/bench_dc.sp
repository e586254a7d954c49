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

* Inner nets that the dc bench probes, and VC, which the benches' starting guesses name. The mc
* bench solves with KLU, which cannot set a guess on a net that only voltage and current sources
* touch, so each guessed net also gets a resistor, as the nets of the real cell have devices. The
* 1 TOhm on IN takes under 1 pA, 2e-7 of the least input.
Vvg vg VSS 0.5
Vvx vx VSS 0.8
Rvg vg VSS 1meg
Rvx vx VSS 1meg
Rvc vc VSS 1meg
Rin IN VSS 1e12
Riref IREF VSS 1meg
.ends

* Replica device: 1 uA per volt of body and 0.1 uA per volt of gate, so that a bench that swaps
* the two nets or drops one reads a different current
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
Bchannel s d I = 1e-6 * v(b) + 1e-7 * v(g)
.ends
