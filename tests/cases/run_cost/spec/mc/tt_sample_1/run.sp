* run cost case: a resistor divider stands in for a run folder of signoff
.include cells.spice
V1 vdd 0 1.2
Xdut vdd 0 divider
.control
op
let ratio_pct = v(xdut.mid) / v(vdd) * 200
echo "ratio_pct = $&ratio_pct"
.endc
.end
