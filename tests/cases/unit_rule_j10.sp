Unit rule of MB7 at j = 10, ideal bias sinks
* Old rule: MB7 one unit; new rule: MB7 j units, MB6 2j and MB5 2jm.
* M1 and M2 are k j = 100 units of 4/2 um in both.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param supply=1.2
Vdd vdd 0 {supply}
.subckt half vdd in out body mb7=1
XMB6 x vc vdd vdd sg13_lv_pmos w={8u*mb7} l=2u ng={2*mb7}
XMB5 vc vc x vdd sg13_lv_pmos w={32u*mb7} l=2u ng={8*mb7}
Ib2 vc 0 0.2u
Ib3 x 0 0.8u
XMB7 vg vg vdd x sg13_lv_pmos w={4u*mb7} l=2u ng={mb7}
Ib4 vg 0 0.5u
XM1 in vg vdd body sg13_lv_pmos w=400u l=2u ng=100
XM2 out vg vdd body sg13_lv_pmos w=400u l=2u ng=100
.ends
Xold vdd ino outo bodyo half mb7=1
Vbodyo ino bodyo 0
Vsenseo ino sinko 0
Iino sinko 0 5u
Vouto outo 0 {supply/2}
Xnew vdd inn outn bodyn half mb7=10
Vbodyn inn bodyn 0
Vsensen inn sinkn 0
Iinn sinkn 0 5u
Voutn outn 0 {supply/2}

.control
dc Iino 5u 50u 45u
let vin_old = (v(vdd) - v(ino)) * 1000
let ratio_old = i(Vouto) / i(Vsenseo)
let old_vin = vin_old[1]
let old_ratio = ratio_old[0]
echo "old rule: vin at 50 uA = $&old_vin mV, Iout/Iin at 5 uA = $&old_ratio"
dc Iinn 5u 50u 45u
let vin_new = (v(vdd) - v(inn)) * 1000
let ratio_new = i(Voutn) / i(Vsensen)
let new_vin = vin_new[1]
let new_ratio = ratio_new[0]
echo "new rule: vin at 50 uA = $&new_vin mV, Iout/Iin at 5 uA = $&new_ratio"
.endc
.end
