"""Fault patches against the tree"""

import glob
import os
import re
import shutil
import subprocess
import sys

import pytest
from schematic import run_schematic

from javelin_bias import benches, simulation
from javelin_bias import spec as specs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HV_SPEC = specs.load(os.path.join(ROOT, "specs", "body_mirror_pmos_hv.toml"))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_every_fault_has_a_patch():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_patch_says_it_is_a_test_bug_and_applies_exactly(patch):
    with open(patch) as handle:
        first = handle.readline()
    assert first.lower().startswith("deliberate test bug"), first
    print(f"applying {os.path.basename(patch)} with no fuzz")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", patch], cwd=ROOT,
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout, result.stdout


# The width_halved patch against a hand calculation, on the schematic of the hv form at tt, 27 C, 1.2 V

def ratio_at_copy_point(folder, view):
    """Iout/Iin at the copy point of the hv dc testbench, on a SPICE view of the cell."""
    with open(os.path.join(ROOT, "benches", "hv", "dc.sp")) as handle:
        title, rest = handle.read().split("\n", 1)
    index = round((simulation.COPY_POINT_UA - HV_SPEC.input_min_ua) / benches.DC_STEP_UA)
    rest = rest.replace('echo "copy_error_pct = $&copy_error_pct"',
                        'echo "copy_error_pct = $&copy_error_pct"\nlet ratio = iout / iin\n'
                        f'let copy_ratio = ratio[{index}]\necho "copy_ratio = $&copy_ratio"')
    result = run_schematic(folder, view, title + "\n" + rest)
    values = dict(re.findall(r"^(copy_ratio|copy_error_pct) = (\S+)$", result.stdout, re.M))
    assert set(values) == {"copy_ratio", "copy_error_pct"}, result.stdout + result.stderr
    ratio = float(values["copy_ratio"])
    # Both are printed to six digits
    assert abs(ratio - 1) * 100 == pytest.approx(float(values["copy_error_pct"]), abs=2e-3)
    return ratio


def test_halved_width_copies_about_half_the_input(tmp_path):
    # Write the hv netlist from a copy of the package with the patch applied
    copy = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "javelin_bias"), copy / "javelin_bias")
    shutil.copytree(os.path.join(ROOT, "specs"), copy / "specs")
    patch = os.path.join(ROOT, "tests", "faults", "width_halved.patch")
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", patch], cwd=copy, capture_output=True, text=True,
                            timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([sys.executable, "-m", "javelin_bias.netlist", "--spec", "specs/body_mirror_pmos_hv.toml",
                             "--cells", "cells", "--description", "cells.json"], cwd=copy, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    faulted = (copy / "cells" / "body_mirror_pmos_hv.spice").read_text()
    with open(os.path.join(ROOT, "cells", "body_mirror_pmos_hv.spice")) as handle:
        clean = handle.read()
    widths = [re.search(r"^XM2 .* w=(\S+)u ", view, re.M).group(1) for view in (clean, faulted)]
    print(f"M2 of {widths[0]} um and {widths[1]} um")
    assert float(widths[1]) == pytest.approx(float(widths[0]) / 2)

    # Hand calculation: M2 at half the width carries half of the clean copy
    clean_ratio = ratio_at_copy_point(tmp_path / "clean", clean)
    faulted_ratio = ratio_at_copy_point(tmp_path / "faulted", faulted)
    hand = clean_ratio / 2
    print(f"Iout/Iin clean {clean_ratio:.5f}, halved {faulted_ratio:.5f}, hand {hand:.5f}")
    # Narrower fingers carry a little more current per width, which the 3 % allows; a factor of 2 does not fit.
    assert faulted_ratio == pytest.approx(hand, rel=0.03)
