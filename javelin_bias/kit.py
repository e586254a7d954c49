"""SG13G2 facts"""

KIT = "ihp-sg13g2"

# Devices, their supply range in volts and corner library. model_w_um and model_l_um are the finger
# width and length in um for which the corner library states its models ("Valid range for model" in
# the heads of cornerMOSlv.lib and cornerMOShv.lib).
DEVICES = {
    "sg13_lv_pmos": {"kind": "pmos", "pcell": "pmos", "vdd_max": 1.32,
                     "corners": "cornerMOSlv.lib", "model_w_um": (0.15, 10.0), "model_l_um": (0.13, 10.0)},
    "sg13_lv_nmos": {"kind": "nmos", "pcell": "nmos", "vdd_max": 1.32,
                     "corners": "cornerMOSlv.lib", "model_w_um": (0.15, 10.0), "model_l_um": (0.13, 10.0)},
    "sg13_hv_pmos": {"kind": "pmos", "pcell": "pmosHV", "vdd_max": 3.63,
                     "corners": "cornerMOShv.lib", "model_w_um": (0.30, 10.0), "model_l_um": (0.40, 10.0)},
    "sg13_hv_nmos": {"kind": "nmos", "pcell": "nmosHV", "vdd_max": 3.63,
                     "corners": "cornerMOShv.lib", "model_w_um": (0.30, 10.0), "model_l_um": (0.45, 10.0)},
}

# Forms of the mirror by the device of its pair: block cell, suffix of the island and ring cells,
# sign-off configuration and the most devices, dummies included, of a sizing that the study may adopt.
# At the cost of a mismatch run measured in the CI run of commit a5b8338, 0.33 s plus 2.06 ms a device
# (doc/ci_time.rst, Cost per device), these counts hold the lv sign-off to its line of 17 minutes and
# the hv sign-off to its line of 22 minutes on two cores.
FORMS = {
    "sg13_lv_pmos": {"cell": "body_mirror_pmos", "suffix": "", "signoff": "mirror", "devices_max": 260},
    "sg13_hv_pmos": {"cell": "body_mirror_pmos_hv", "suffix": "_hv", "signoff": "mirror_hv", "devices_max": 390},
}

# rppd poly resistor of the kit's PCell: least width and length in um, typical sheet resistance in
# ohm per square (rsh_rppd of cornerRES.lib) and end resistance in ohm m (rzspec of resistors_mod.lib)
RPPD = {"pcell": "rppd", "model": "rppd", "width_min_um": 0.5, "length_min_um": 0.5,
        "sheet_ohm": 260.0, "end_ohm_m": 35e-6}

# Process corners of cornerMOSlv and cornerMOShv
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Drawing grid and the PCell finger limits, in um
GRID_UM = 0.005
FINGER_GRID_UM = 0.01
FINGER_MIN_UM = 0.3

# LU.a and LU.b: farthest reach from P+ in an n-well or N+ in the substrate to its tie, in um
LATCHUP_REACH_UM = 20.0

# EKV parameters of sg13_lv_pmos at 27 C: slope factor, VT0 in V and specific current per square in A.
# Fitted by python -m javelin_bias.ekv --fit to the saturated transfer curve of one 10 um by 4 um
# finger over 0.1 to 1.0 V of VSG; the rms error of ln(ID) is 2.2 to 4.0 %.
EKV_LV_PMOS = {
    "tt": {"slope": 1.1218, "vt0": 0.3307, "ispec_sq": 1.2724e-07},
    "ss": {"slope": 1.1397, "vt0": 0.3799, "ispec_sq": 1.3216e-07},
    "ff": {"slope": 1.0982, "vt0": 0.2798, "ispec_sq": 1.2186e-07},
    "sf": {"slope": 1.1107, "vt0": 0.3053, "ispec_sq": 1.2476e-07},
    "fs": {"slope": 1.1314, "vt0": 0.3554, "ispec_sq": 1.2989e-07},
}

# EKV parameters of sg13_hv_pmos at 27 C, in the same form.
# Fitted by python -m javelin_bias.ekv --fit --device sg13_hv_pmos on the same finger and VSG range;
# the rms error of ln(ID) is 7.7 to 9.6 %.
EKV_HV_PMOS = {
    "tt": {"slope": 1.5171, "vt0": 0.6590, "ispec_sq": 9.6609e-08},
    "ss": {"slope": 1.5464, "vt0": 0.7149, "ispec_sq": 1.0483e-07},
    "ff": {"slope": 1.4885, "vt0": 0.6046, "ispec_sq": 9.1468e-08},
    "sf": {"slope": 1.5027, "vt0": 0.6316, "ispec_sq": 9.3775e-08},
    "fs": {"slope": 1.5315, "vt0": 0.6866, "ispec_sq": 1.0010e-07},
}

# EKV parameters of each pMOS device
EKV_PMOS = {"sg13_lv_pmos": EKV_LV_PMOS, "sg13_hv_pmos": EKV_HV_PMOS}


def on_grid(value, grid=GRID_UM):
    """Return True when a length in um lies on the given grid."""
    steps = round(value / grid)
    return abs(steps * grid - value) < 1e-9
