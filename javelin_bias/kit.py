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

# GDS layers as (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def on_grid(value, grid=GRID_UM):
    """Return True when a length in um lies on the given grid."""
    steps = round(value / grid)
    return abs(steps * grid - value) < 1e-9
