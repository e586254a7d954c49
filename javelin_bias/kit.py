"""SG13G2 facts"""

KIT = "ihp-sg13g2"

# Devices and their supply range in volts
DEVICES = {
    "sg13_lv_pmos": {"kind": "pmos", "pcell": "pmos", "vdd_max": 1.32},
    "sg13_lv_nmos": {"kind": "nmos", "pcell": "nmos", "vdd_max": 1.32},
    "sg13_hv_pmos": {"kind": "pmos", "pcell": "pmosHV", "vdd_max": 3.63},
    "sg13_hv_nmos": {"kind": "nmos", "pcell": "nmosHV", "vdd_max": 3.63},
}

# Process corners of cornerMOSlv and cornerMOShv
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Drawing grid and the PCell finger limits, in um
GRID_UM = 0.005
FINGER_GRID_UM = 0.01
FINGER_MIN_UM = 0.3
LENGTH_MIN_UM = 0.13


def on_grid(value, grid=GRID_UM):
    """Return True when a length in um lies on the given grid."""
    steps = round(value / grid)
    return abs(steps * grid - value) < 1e-9
