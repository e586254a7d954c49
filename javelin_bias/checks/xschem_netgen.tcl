# Netgen setup of the xschem match
# Two netlists of one cell are compared device for device: no parallel devices are merged, and every
# size of the kit's models must agree, the finger count and multiplier exactly.
permute default
property default
property parallel none

foreach device {sg13_lv_pmos sg13_lv_nmos sg13_hv_pmos sg13_hv_nmos} {
    foreach circuit {1 2} {
        if {[lsearch [cell list -circuit$circuit] $device] >= 0} {
            property "-circuit$circuit $device" parallel none
            property "-circuit$circuit $device" tolerance {w 0.0001} {l 0.0001} {ng 0} {m 0}
        }
    }
}

foreach device {rppd} {
    foreach circuit {1 2} {
        if {[lsearch [cell list -circuit$circuit] $device] >= 0} {
            property "-circuit$circuit $device" parallel none
            property "-circuit$circuit $device" series none
            property "-circuit$circuit $device" tolerance {w 0.0001} {l 0.0001} {b 0} {m 0}
        }
    }
}
