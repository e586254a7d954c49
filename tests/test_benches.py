"""Bench figures against ideal stand-ins"""

import math
import os
import re
import shutil
import subprocess

import pytest

from javelin_bias import benches
from javelin_bias.spec import MirrorSpec
from javelin_bias.study import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(os.path.dirname(__file__), "cases")
NGSPICE = shutil.which("ngspice")
ENVIRONMENT = dict(os.environ, OMP_NUM_THREADS="1")
SPEC = MirrorSpec()
UA = 1e-6
VDD = 1.2

# The figures agree with the hand values to 0.1 %, well inside the 2 % steps of the limit cases.
TOLERANCE = 1e-3

# In a dc sweep ngspice reports a curved B source from its linear form at the previous point,
# so stand-ins with a bump are off by up to 0.3 % and are compared within 1 %.
CURVED_TOLERANCE = 1e-2

FIGURES = {
    "dc": {"vin_max_mv", "ratio_error_pct", "body_pct", "bias_ua", "copy_error_pct", "low_error_pct", "isat_ua"},
    "vout": {"droop_pct"},
    "supply": {"change_pct"},
    "mc": {"ratio_pct"},
    "range": {"ratio_error_pct"},
}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def read_limits():
    """Upper limits of the figures that the decks print, leaving out statistics."""
    rows, _ = figures.read_spec(ROOT)
    limits = {}
    for row in rows:
        # Leave out figures that a post script prints, such as mc.stepping
        bench, name = row["figure"].split(".")
        if "max" in row and "statistic" not in row and name in FIGURES.get(bench, ()):
            limits[row["figure"]] = row["max"]
    return limits


LIMITS = read_limits()


# Decks and runs

def parse_figures(text):
    """Figures printed as name = value, keeping only finite numbers."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def make_deck(bench, standin=None, values=None, vdd=VDD):
    with open(os.path.join(BENCHES, bench + ".sp")) as handle:
        title, rest = handle.read().split("\n", 1)
    parameters = {} if vdd is None else {"vdd": vdd}
    parameters.update(values or {})
    lines = [title]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value:.12g}" for name, value in parameters.items()))
    if standin:
        with open(os.path.join(CASES, standin)) as handle:
            lines.append(handle.read().rstrip("\n"))
    return "\n".join(lines) + "\n" + rest


def simulate(tmp_path, bench, standin=None, values=None, vdd=VDD):
    assert NGSPICE, "ngspice is not on PATH"
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(make_deck(bench, standin, values, vdd))
    result = subprocess.run([NGSPICE, "-b", deck.name], cwd=tmp_path, env=ENVIRONMENT, capture_output=True,
                            text=True, timeout=60)
    found = parse_figures(result.stdout)
    print(f"{bench} bench on {standin or 'no stand-in'} at vdd={vdd} {values or {}}: "
          f"exit {result.returncode}, {found}")
    return found, result


def check(bench, found, hand, result, tolerance=TOLERANCE):
    assert set(found) == FIGURES[bench], result.stdout + result.stderr
    for name, value in hand.items():
        print(f"  {name}: bench {found[name]:.6g}, hand {value:.6g}")
        assert found[name] == pytest.approx(value, rel=tolerance), name


# Hand values

# Inner net voltages of the dc stand-in, in V
STANDIN_VG = 0.5
STANDIN_VX = 0.8
# The currents below follow the stand-ins in tests/cases element by element.

def dc_output(values, current, vdd):
    return values["gain"] * (current - values["ibody"]) + values["offset"] + values["gout"] * vdd / 2


def dc_error(values, current, vdd):
    return abs(dc_output(values, current, vdd) / current - 1) * 100


def dc_vin_mv(values, current):
    return (values["vin0"] + values["rin"] * (current - values["ibody"])) * 1000


def dc_hand(values, vdd):
    # Pick the ends only, because the drop is linear in the input and the error is the
    # magnitude of a function linear in 1 / Iin.
    ends = (SPEC.input_min_ua * UA, SPEC.input_max_ua * UA)
    bias = values["bias0"] + values["bias_share"] * (25 * UA - values["ibody"]) + SPEC.iref_ua * UA
    return {
        "vin_max_mv": max(dc_vin_mv(values, current) for current in ends),
        "ratio_error_pct": max(dc_error(values, current, vdd) for current in ends),
        "body_pct": values["ibody"] / ends[1] * 100,
        "bias_ua": bias / UA,
        "copy_error_pct": dc_error(values, 15 * UA, vdd),
        "low_error_pct": dc_error(values, ends[0], vdd),
        "isat_ua": SPEC.k * (1e-6 * STANDIN_VX + 1e-7 * STANDIN_VG) / UA,
    }


def mc_ratio(values, current):
    return dc_output(values, current, VDD) / current * 100


def mc_hand(values):
    return {"ratio_pct": mc_ratio(values, 25 * UA)}


def vout_output(values, vdd, across):
    half = vdd / 2
    shape = 4 * (across - 0.3) * (half - across) / (half - 0.3) ** 2
    return SPEC.input_max_ua * UA + values["gout"] * across + values["bump"] * shape


def vout_droop(values, vdd, across):
    return abs(vout_output(values, vdd, across) / vout_output(values, vdd, vdd / 2) - 1) * 100


def vout_hand(values, vdd):
    # Every case keeps gout or bump at zero, so the droop peaks at 0.3 V or halfway.
    assert values["gout"] == 0 or values["bump"] == 0
    return {"droop_pct": max(vout_droop(values, vdd, across) for across in (0.3, (0.3 + vdd / 2) / 2))}


def supply_output(values, vdd):
    return 25 * UA + values["slope"] * (vdd - 1.2) + values["bump"] * (1 - ((vdd - 1.11) / 0.21) ** 2)


def supply_hand(values):
    # Every case keeps slope or bump at zero, so the extremes lie at the ends or halfway.
    assert values["slope"] == 0 or values["bump"] == 0
    supplies = (SPEC.vdd_min, (SPEC.vdd_min + SPEC.vdd_max) / 2, SPEC.vdd_max)
    outputs = [supply_output(values, vdd) for vdd in supplies]
    return {"change_pct": (max(outputs) - min(outputs)) / min(outputs) * 100}


DECADES = [10.0 ** exponent for exponent in range(-7, -2)]


def range_error(values, current):
    reference = current / values["k"]
    output = values["k"] * (1 + values["copy_error"]) * reference + values["offset"] + values["square"] * current ** 2
    return abs(output / current - 1) * 100


def range_hand(values):
    return {"ratio_error_pct": max(range_error(values, current) for current in DECADES)}


def range_values(**values):
    return {"k": SPEC.k, **values}


# Stand-in cases

DC_BASE = {"vin0": 0.1, "rin": 4e3, "ibody": 0.25 * UA, "gain": 1.02, "offset": 0, "gout": 0.2 * UA,
           "bias0": 1 * UA, "bias_share": 0.01}

# Name, supply, values, end of the largest drop, end of the largest ratio error
DC_CASES = [
    ("rising", 1.2, {**DC_BASE, "gain": 1.045, "offset": -0.02 * UA}, "high", "high"),
    ("falling", 1.2, {**DC_BASE, "vin0": 0.3, "rin": -4e3, "ibody": 0.4 * UA, "gain": 1.01, "offset": 0.33 * UA,
                      "bias0": 0.5 * UA, "bias_share": 0.04}, "low", "low"),
    ("below_low", 1.2, {**DC_BASE, "gain": 0.99, "offset": -0.22 * UA}, "high", "low"),
    ("below_high", 1.2, {**DC_BASE, "vin0": 0.3, "rin": -4e3, "gain": 0.96, "offset": 0.28 * UA}, "low", "high"),
    ("rising_low_supply", 0.9, {**DC_BASE, "gain": 1.045, "offset": -0.02 * UA}, "high", "high"),
]

MC_CASES = [
    ("gain", {**DC_BASE, "gain": 1.013, "offset": -0.62 * UA}),
    ("offset", {**DC_BASE, "gain": 0.98, "offset": 0.88 * UA}),
]

# Name, supply, values, place of the largest droop
VOUT_CASES = [
    ("below", 1.2, {"gout": 2 * UA, "bump": 0}, "low"),
    ("above", 1.2, {"gout": -2 * UA, "bump": 0}, "low"),
    ("bump", 1.2, {"gout": 0, "bump": 0.75 * UA}, "middle"),
    ("below_low_supply", 0.9, {"gout": 2 * UA, "bump": 0}, "low"),
]

# Name, values, place of the extremes
SUPPLY_CASES = [
    ("rising", {"slope": 2 * UA, "bump": 0}, "ends"),
    ("falling", {"slope": -2 * UA, "bump": 0}, "ends"),
    ("bump", {"slope": 0, "bump": 0.5 * UA}, "middle"),
]

# Name, values, decade of the largest ratio error
RANGE_CASES = [
    ("high", range_values(copy_error=0.01, offset=0, square=39), "high"),
    ("low", range_values(copy_error=0.01, offset=3.9e-9, square=0), "low"),
    ("below_low", range_values(copy_error=-0.049, offset=0, square=39), "low"),
    ("below_high", range_values(copy_error=-0.01, offset=0, square=-39), "high"),
]

# A stand-in and values that give every figure of a bench
GOOD = {
    "dc": ("bench_dc.sp", DC_CASES[0][2]),
    "vout": ("bench_vout.sp", VOUT_CASES[0][2]),
    "supply": ("bench_supply.sp", SUPPLY_CASES[0][1]),
    "mc": ("bench_dc.sp", MC_CASES[0][1]),
    "range": ("bench_range.sp", RANGE_CASES[0][1]),
}


def assert_apart(worst, other):
    """Check that a case tells its worst point from another point."""
    assert worst > other * (1 + 10 * TOLERANCE), (worst, other)


# Parser and decks

def test_parser_keeps_only_finite_numbers():
    text = "\n".join([
        "vin_max_mv = 299",
        "ratio_error_pct = ",
        "body_pct = $&body_pct",
        "bias_ua = nan",
        "copy_error_pct = 1.5 %",
        "No. of Data Rows : 46",
        "  droop_pct = 1.2e-3",
    ])
    found = parse_figures(text)
    print(f"parsed {found}")
    assert found == {"vin_max_mv": 299.0, "droop_pct": 0.0012}


def test_committed_decks_match_the_generator():
    guessed = benches.guesses(SPEC)
    for bench, make in benches.BENCHES.items():
        print(f"comparing benches/{bench}.sp with its generator")
        with open(os.path.join(BENCHES, bench + ".sp")) as handle:
            assert handle.read() == make(SPEC, guessed), bench
    assert set(benches.BENCHES) == set(FIGURES)


# Figures against hand values

@pytest.mark.parametrize("name, vdd, values, vin_end, error_end", DC_CASES, ids=[case[0] for case in DC_CASES])
def test_dc_figures(tmp_path, name, vdd, values, vin_end, error_end):
    print(f"dc case {name}")

    # Check that the case tells the ends apart
    low, high = SPEC.input_min_ua * UA, SPEC.input_max_ua * UA
    ends = {"low": (low, high), "high": (high, low)}
    assert_apart(dc_vin_mv(values, ends[vin_end][0]), dc_vin_mv(values, ends[vin_end][1]))
    assert_apart(dc_error(values, ends[error_end][0], vdd), dc_error(values, ends[error_end][1], vdd))

    found, result = simulate(tmp_path, "dc", "bench_dc.sp", values, vdd=vdd)
    check("dc", found, dc_hand(values, vdd), result)


@pytest.mark.parametrize("name, values", MC_CASES, ids=[case[0] for case in MC_CASES])
def test_mc_figure(tmp_path, name, values):
    print(f"mc case {name}")
    hand = mc_hand(values)
    for current in (SPEC.input_min_ua * UA, SPEC.input_max_ua * UA):
        assert abs(mc_ratio(values, current) - hand["ratio_pct"]) > 10 * TOLERANCE * hand["ratio_pct"]

    found, result = simulate(tmp_path, "mc", "bench_dc.sp", values)
    check("mc", found, hand, result)


@pytest.mark.parametrize("name, vdd, values, place", VOUT_CASES, ids=[case[0] for case in VOUT_CASES])
def test_vout_figure(tmp_path, name, vdd, values, place):
    print(f"vout case {name}")
    middle = (0.3 + vdd / 2) / 2
    worst, other = (0.3, middle) if place == "low" else (middle, 0.3)
    assert_apart(vout_droop(values, vdd, worst), vout_droop(values, vdd, other))

    found, result = simulate(tmp_path, "vout", "bench_vout.sp", values, vdd=vdd)
    check("vout", found, vout_hand(values, vdd), result, TOLERANCE if values["bump"] == 0 else CURVED_TOLERANCE)


@pytest.mark.parametrize("name, values, place", SUPPLY_CASES, ids=[case[0] for case in SUPPLY_CASES])
def test_supply_figure(tmp_path, name, values, place):
    print(f"supply case {name}")
    low, high = supply_output(values, SPEC.vdd_min), supply_output(values, SPEC.vdd_max)
    if place == "middle":
        assert low == pytest.approx(high)
        assert_apart(supply_output(values, (SPEC.vdd_min + SPEC.vdd_max) / 2), low)
    else:
        assert_apart(max(low, high), min(low, high))

    found, result = simulate(tmp_path, "supply", "bench_supply.sp", values)
    check("supply", found, supply_hand(values), result, TOLERANCE if values["bump"] == 0 else CURVED_TOLERANCE)


@pytest.mark.parametrize("name, values, decade", RANGE_CASES, ids=[case[0] for case in RANGE_CASES])
def test_range_figure(tmp_path, name, values, decade):
    print(f"range case {name}")
    low, high = range_error(values, DECADES[0]), range_error(values, DECADES[-1])
    if decade == "low":
        assert_apart(low, high)
    else:
        assert_apart(high, low)

    found, result = simulate(tmp_path, "range", "bench_range.sp", values)
    check("range", found, range_hand(values), result)


def test_range_follows_iref(tmp_path):
    # Hold the output at k IREF with no other error, so that any decade where IREF is not input / k
    # shows as a ratio error.
    values = range_values(copy_error=0, offset=0, square=0)
    found, result = simulate(tmp_path, "range", "bench_range.sp", values)
    assert set(found) == FIGURES["range"], result.stdout + result.stderr
    assert abs(found["ratio_error_pct"]) < 1e-3


# Figures on both sides of their limits

def limit_case(figure, target):
    """Bench, stand-in, values and supply that put one figure at target."""
    bench, name = figure.split(".")
    if bench == "dc":
        values = dict(DC_BASE)
        if name == "vin_max_mv":
            values["vin0"] = target / 1000 - values["rin"] * (SPEC.input_max_ua * UA - values["ibody"])
        elif name in ("ratio_error_pct", "copy_error_pct"):
            values["gain"] = 1 + target / 100
            values["offset"] = values["gain"] * values["ibody"] - values["gout"] * VDD / 2
        elif name == "body_pct":
            values["ibody"] = target / 100 * SPEC.input_max_ua * UA
        elif name == "bias_ua":
            values["bias0"] = (target - SPEC.iref_ua) * UA - values["bias_share"] * (25 * UA - values["ibody"])
        return bench, "bench_dc.sp", values, VDD, dc_hand(values, VDD)
    if bench == "vout":
        droop, half = target / 100, VDD / 2
        current = SPEC.input_max_ua * UA
        values = {"gout": droop * current / ((half - 0.3) - droop * half), "bump": 0}
        return bench, "bench_vout.sp", values, VDD, vout_hand(values, VDD)
    if bench == "supply":
        # Rise with the supply, so that the least output is at the low end
        change, current = target / 100, 25 * UA
        values = {"slope": change * current / ((SPEC.vdd_max - SPEC.vdd_min) + (1.2 - SPEC.vdd_min) * change),
                  "bump": 0}
        return bench, "bench_supply.sp", values, VDD, supply_hand(values)
    if bench == "range":
        values = range_values(copy_error=target / 100, offset=0, square=0)
        return bench, "bench_range.sp", values, VDD, range_hand(values)
    raise KeyError(figure)


LIMIT_CASES = [(figure, fraction) for figure in sorted(LIMITS) for fraction in (0.98, 1.02)]


@pytest.mark.parametrize("figure, fraction", LIMIT_CASES,
                         ids=[f"{figure}-{'under' if fraction < 1 else 'over'}" for figure, fraction in LIMIT_CASES])
def test_figure_lands_on_its_side_of_the_limit(tmp_path, figure, fraction):
    limit = LIMITS[figure]
    target = limit * fraction
    print(f"{figure} at {target:.6g} against the limit {limit:g}")
    bench, standin, values, vdd, hand = limit_case(figure, target)
    name = figure.split(".")[1]
    assert hand[name] == pytest.approx(target, rel=1e-9)

    found, result = simulate(tmp_path, bench, standin, values, vdd=vdd)
    assert set(found) == FIGURES[bench], result.stdout + result.stderr
    assert found[name] == pytest.approx(target, rel=TOLERANCE)
    assert (found[name] > limit) == (fraction > 1)


def test_every_bench_limit_has_cases():
    expected = {"dc.vin_max_mv", "dc.ratio_error_pct", "dc.body_pct", "dc.bias_ua", "dc.copy_error_pct",
                "vout.droop_pct", "supply.change_pct", "range.ratio_error_pct"}
    print(f"limits {LIMITS}")
    assert set(LIMITS) == expected


# Missing or garbled inputs

GARBLED = ["no_standin", "wrong_pins", "no_supply"]


@pytest.mark.parametrize("bench", sorted(FIGURES))
@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_input_gives_no_figure(tmp_path, bench, fault):
    print(f"{bench} bench with {fault}")
    if fault == "no_standin":
        found, result = simulate(tmp_path, bench)
    elif fault == "wrong_pins":
        found, result = simulate(tmp_path, bench, "bench_wrong_pins.sp")
    else:
        standin, values = GOOD[bench]
        found, result = simulate(tmp_path, bench, standin, values, vdd=None)
    for name in FIGURES[bench]:
        assert name not in found, (name, result.stdout)


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_good_input_gives_every_figure(tmp_path, bench):
    standin, values = GOOD[bench]
    found, result = simulate(tmp_path, bench, standin, values)
    assert set(found) == FIGURES[bench], result.stdout + result.stderr
    assert result.returncode == 0


# Saturation current against MB7 itself

SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")


@pytest.mark.parametrize("cell, bench", [("body_mirror_pmos", "dc"), ("body_mirror_pmos_hv", "hv/dc")])
def test_saturation_current_agrees_with_the_current_of_mb7(tmp_path, cell, bench):
    # Split the drain of MB7 in a copy of the cell and read its current there, at tt, 27 C, 1.2 V
    with open(os.path.join(ROOT, "cells", cell + ".spice")) as handle:
        view = handle.read()
    line = next(line for line in view.splitlines() if line.startswith("XMB7 "))
    assert line.split()[1:3] == ["VG", "VG"], line
    split = line.replace("XMB7 VG VG ", "XMB7 VG7 VG ", 1)
    view = view.replace(line, split + "\nVm7 VG7 VG 0")
    with open(os.path.join(BENCHES, bench + ".sp")) as handle:
        title, rest = handle.read().split("\n", 1)
    k = int(re.search(r"i\(Vmb7\) \* (\d+) \* 1e6", rest).group(1))
    rest = rest.replace('echo "isat_ua = $&isat_ua"',
                        'echo "isat_ua = $&isat_ua"\nlet direct = i(v.xdut.vm7) * 1e6\n'
                        'let direct_ua = direct[0]\necho "direct_ua = $&direct_ua"')
    models = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    deck = "\n".join([title, f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
                      ".temp 27", ".param vdd=1.2", view, rest])
    (tmp_path / "isat.sp").write_text(deck)
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    environment = dict(ENVIRONMENT, PDK="ihp-sg13g2")
    print(f"running the {bench} bench of {cell} with MB7 split")
    result = subprocess.run(["ngspice", "-b", "isat.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=120)
    found = parse_figures(result.stdout)
    assert {"isat_ua", "direct_ua"} <= set(found), result.stdout + result.stderr
    print(f"  isat_ua {found['isat_ua']:.6g}, k times MB7 {k * found['direct_ua']:.6g}")
    assert found["isat_ua"] == pytest.approx(k * found["direct_ua"], rel=1e-3)
    assert 4 < found["isat_ua"] < 8
