"""Adopted study against signoff sim"""

import json
import os
import re
import shutil
import subprocess

import pytest

from javelin_bias.spec import MirrorSpec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ADOPTED = os.path.join(ROOT, "studies", "seed1.json")

# The point of the comparison and the benches that give the figures there
CORNER, TEMP, VDD = "tt", 27.0, 1.2
BENCHES = {
    "dc": ("vin_max_mv", "ratio_error_pct", "body_pct", "bias_ua", "copy_error_pct", "low_error_pct"),
    "vout": ("droop_pct",),
    "supply": ("change_pct",),
}

# The study and the benches simulate the same schematic with the same sources;
# the vout and supply copies of the study step their sweeps in 46 points instead of 51 and 43.
TOLERANCE = 0.01

LINE = re.compile(r"^(\w+) (\w+) temp=(\S+?)(?: vdd=(\S+))?: (.*)$")


def load_adopted():
    with open(ADOPTED) as handle:
        study = json.load(handle)
    best = next(trial for trial in study["trials"] if trial["number"] == study["best"])
    return study, best


def signoff_sim(bench):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    print(f"running signoff sim {bench} at {CORNER} on the schematic")
    result = subprocess.run(["signoff", "sim", "signoff/mirror.toml", bench, "--corner", CORNER, "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    # signoff sim exits 1 when a row is missed on the schematic, which the out-of-reach rows are
    assert result.returncode in (0, 1), result.stdout[-2000:] + result.stderr[-2000:]
    assert result.stdout.rstrip().splitlines()[-1].startswith("Not a sign-off."), result.stdout[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != CORNER:
            continue
        temp = float(match.group(3))
        vdd = float(match.group(4)) if match.group(4) else None
        for part in match.group(5).split(", "):
            name, value = part.split("=")
            figures[(temp, vdd, name)] = float(value)
    return figures


def test_default_sizing_is_the_best_trial():
    study, best = load_adopted()
    spec = MirrorSpec()
    print(f"best trial {best['number']} of {study['name']}: {best['params']}")
    for name, value in best["params"].items():
        if name == "tail_ratio":
            continue
        assert getattr(spec, name) == value, name


def test_study_figures_match_signoff_sim():
    study, best = load_adopted()
    table = {(row["corner"], row["temp"], row["vdd"]): row for row in study["best_table"]}
    point = table[(CORNER, TEMP, VDD)]
    for bench, names in BENCHES.items():
        figures = signoff_sim(bench)
        vdd = None if bench == "supply" else VDD
        for name in names:
            key = (TEMP, vdd, name)
            assert key in figures, f"signoff sim printed no {name} at {TEMP:g} C"
            simulated, studied = figures[key], point[name]
            print(f"{name}: study {studied:.5g}, signoff sim {simulated:.5g}")
            assert studied == pytest.approx(simulated, rel=TOLERANCE), name
