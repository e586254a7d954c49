"""Fault patches against the tree"""

import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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
