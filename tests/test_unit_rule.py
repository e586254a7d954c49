"""Unit rule of the replica at j above 1"""

import os
import re
import shutil
import subprocess

from javelin_bias import simulation

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_deck(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path)
    simulation.write_spiceinit(str(tmp_path))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    print(f"running ngspice on {name}")
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figures(text, rule):
    match = re.search(rf"{rule} rule: vin at 50 uA = +([-\d.e+]+) mV, Iout/Iin at 5 uA = +([-\d.e+]+)", text)
    assert match, f"no figures of the {rule} rule in the output"
    return float(match.group(1)), float(match.group(2))


def test_replica_of_j_units_keeps_the_saturation_current(tmp_path):
    text = run_deck(tmp_path, "unit_rule_j10.sp")
    old_vin, old_ratio = figures(text, "old")
    new_vin, new_ratio = figures(text, "new")
    print(f"old rule {old_vin} mV, {old_ratio}; new rule {new_vin} mV, {new_ratio}")

    # One-unit replica: M1 saturates at j times 5 uA and passes 350 mV falsely
    assert old_vin < 350
    assert old_ratio > 2
    # j-unit replica: M1 at the edge of saturation at 5 uA
    assert new_vin > 350
    assert 1.0 < new_ratio < 1.1
