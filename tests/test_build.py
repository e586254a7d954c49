"""Layout build in KLayout"""

import os
import shutil
import subprocess

import pytest

from javelin_bias import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "javelin_bias", "layout", "build.py")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")


def klayout(tmp_path, environment, only="nwell_island"):
    description = tmp_path / "cells.json"
    if not description.exists():
        assert netlist.main(["--cells", str(tmp_path / "cells"), "--description", str(description)]) == 0
    command = ["klayout", "-zz", "-r", BUILD, "-rd", f"description={description}",
               "-rd", f"out={tmp_path / 'gds'}", "-rd", f"only={only}"]
    scratch = tmp_path / "scratch"
    scratch.mkdir(exist_ok=True)
    environment = dict(environment, TMPDIR=str(scratch))
    print("running", " ".join(command))
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)


def empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    environment["HOME"] = str(home)
    return environment


@pytest.fixture(autouse=True)
def need_klayout():
    assert shutil.which("klayout"), "klayout is not on PATH"


def test_builds_a_primitive_with_an_empty_home(tmp_path):
    environment = empty_home(tmp_path)
    environment["KLAYOUT_PATH"] = KIT_KLAYOUT
    result = klayout(tmp_path, environment)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "gds" / "nwell_island.gds").stat().st_size > 1000


def test_missing_library_stops_the_build_and_names_it(tmp_path):
    result = klayout(tmp_path, empty_home(tmp_path))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "SG13_dev" in result.stderr
    assert not (tmp_path / "gds").exists()


def test_unknown_cell_stops_the_build(tmp_path):
    environment = empty_home(tmp_path)
    environment["KLAYOUT_PATH"] = KIT_KLAYOUT
    result = klayout(tmp_path, environment, only="nokit_cell")
    assert result.returncode != 0
    assert "nokit_cell" in result.stderr


def test_make_names_a_missing_tool(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("ngspice", "signoff"):
        (tools / tool).symlink_to(shutil.which(tool))
    environment = dict(os.environ, PATH=str(tools))
    result = subprocess.run([shutil.which("make"), "--no-print-directory", "-C", ROOT, "tools"], env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "klayout is not on PATH" in result.stderr
