"""Resistor array layout and resistance check"""

import json
import os
import shutil
import subprocess

import pytest

from javelin_bias import netlist
from javelin_bias.checks import resistance
from javelin_bias.layout import resistors
from javelin_bias.spec import ResistorSpec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "javelin_bias", "layout", "build.py")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
GDS = os.path.join(ROOT, "build", "gds", "resistor_array.gds")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "resistor_array.spice")

# Port texts of a GDS's top cell on Metal1 and Metal2, one a line
LABELS = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
for layer in ((8, 25), (10, 25)):
    for shape in top.shapes(layout.layer(*layer)).each():
        print("label", shape.text.string)
"""


def array_cell(**fields):
    return netlist.describe_primitives([ResistorSpec(**fields)])["resistor_array"]


def run_case(case, tmp_path):
    """Run the check on one case netlist and return the error it raises."""
    path = os.path.join(CASES, case)
    print(f"checking {case}")
    with pytest.raises(resistance.ResistanceError) as caught:
        resistance.check(path, array_cell(), "resistor_array", str(tmp_path / "run"))
    print(f"  {caught.value}")
    return caught.value


# Judgement

def test_each_figure_is_held_to_ten_percent_on_both_sides():
    expected = {"unit": 5200.0, "array": 20800.0}
    for factor, passes in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        measured = {name: value * factor for name, value in expected.items()}
        _, failed = resistance.judge(measured, expected)
        print(f"factor {factor}: failed {failed}")
        assert (failed == []) == passes
        if not passes:
            assert failed == ["unit", "array"]


def test_one_figure_off_fails_in_both_orders():
    expected = {"unit": 5200.0, "array": 20800.0}
    for unit, array, off in ((1.2, 1.0, ["unit"]), (1.0, 0.8, ["array"])):
        measured = {"unit": expected["unit"] * unit, "array": expected["array"] * array}
        _, failed = resistance.judge(measured, expected)
        print(f"unit x{unit}, array x{array}: failed {failed}")
        assert failed == off


def test_expected_figures_are_sheet_resistance_times_squares():
    figures = resistance.expected_figures(array_cell())
    print(figures)
    assert figures == {"unit": pytest.approx(5200.0), "array": pytest.approx(20800.0)}


def test_parallel_join_is_refused_rather_than_skipped():
    with pytest.raises(resistance.ResistanceError) as caught:
        resistance.expected_figures(array_cell(join="parallel"))
    print(caught.value)
    assert "series" in str(caught.value)


# Bad inputs

def test_missing_netlist_fails_naming_the_file(tmp_path, capsys):
    missing = str(tmp_path / "resistor_array.spice")
    with pytest.raises(resistance.ResistanceError) as caught:
        resistance.check(missing, array_cell(), "resistor_array", str(tmp_path / "run"))
    print(caught.value)
    assert missing in str(caught.value) and "does not exist" in str(caught.value)

    description = tmp_path / "cells.json"
    description.write_text(json.dumps({"cells": {"resistor_array": array_cell()}}))
    status = resistance.main(["--netlist", str(tmp_path / "missing.spice"), "--description", str(description),
                              "--work", str(tmp_path / "main")])
    message = capsys.readouterr().err
    print(f"main returned {status}: {message}")
    assert status != 0 and "missing.spice" in message


def test_garbled_netlist_fails_naming_the_line(tmp_path):
    error = run_case("resistor_garbled.spice", tmp_path)
    assert "line 5" in str(error)


def test_netlist_without_a_net_fails(tmp_path):
    error = run_case("resistor_no_n1.spice", tmp_path)
    assert "N1" in str(error)


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(resistance.ResistanceError) as caught:
        resistance.check(str(path), array_cell(), "resistor_array", str(tmp_path / "run"))
    print(caught.value)
    assert "empty" in str(caught.value)


def test_ngspice_failure_fails(tmp_path):
    error = run_case("resistor_unknown_model.spice", tmp_path)
    assert error.field == "ngspice"


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    error = run_case("resistor_long.spice", tmp_path)
    assert "not on PATH" in str(error)


def test_output_without_one_clean_figure_fails():
    for output in ("", "unit_ohm = 5200\nunit_ohm = 5300\n", "unit_ohm = nan\n", "unit_ohm = -5200\n",
                   "unit_ohm = five\n"):
        with pytest.raises(resistance.ResistanceError) as caught:
            resistance.read_figure(output, "unit_ohm")
        print(f"{output!r}: {caught.value}")


# Simulated figures

def test_units_too_long_or_too_short_fail_in_ngspice(tmp_path):
    for case in ("resistor_long.spice", "resistor_short.spice"):
        error = run_case(case, tmp_path / case)
        assert "unit, array" in str(error)


def test_extracted_array_is_within_ten_percent(tmp_path):
    assert os.path.isfile(GDS), f"{GDS} is missing; run make views to draw it"
    assert shutil.which("signoff"), "signoff is not on PATH; it extracts the array"
    command = ["signoff", "extract", os.path.join(CASES, "resistor_extract.toml"), "resistor_array"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True,
                            text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    measured, expected = resistance.check(EXTRACTED, array_cell(), "resistor_array", str(tmp_path / "run"))
    assert set(measured) == {"unit", "array"}


# Layout

@pytest.mark.parametrize("fields", [{}, {"units": 3}, {"join": "parallel", "units": 3}, {"units": 1}])
def test_units_and_dummies_alternate_with_odd_bends_only(fields):
    for bends in (1, 2, 3):
        cell = array_cell(bends=bends, **fields)
        flags = resistors.orientations(cell["units"], bends)
        print(f"{fields} with {bends} bends: {flags}")
        assert len(flags) == len(cell["units"]) + 2
        if bends % 2:
            assert all(left != right for left, right in zip(flags, flags[1:]))
        else:
            assert not any(flags)


@pytest.mark.parametrize("fields", [{"join": "parallel", "units": 2, "bends": 3}, {"bends": 2}, {"bends": 3}])
def test_other_forms_draw_with_a_pin_on_every_port_and_match(tmp_path, fields):
    assert shutil.which("klayout"), "klayout is not on PATH"
    cells = netlist.describe_primitives([ResistorSpec(**fields)])
    description = tmp_path / "cells.json"
    description.write_text(json.dumps({"cells": cells}))
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    command = ["klayout", "-zz", "-r", BUILD, "-rd", f"description={description}", "-rd", f"out={tmp_path / 'gds'}",
               "-rd", "only=resistor_array,resistor_array_abut"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, TMPDIR=str(scratch)),
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    script = tmp_path / "labels.py"
    script.write_text(LABELS)
    for name in ("resistor_array", "resistor_array_abut"):
        command = ["klayout", "-b", "-r", str(script), "-rd", f"gds={tmp_path / 'gds' / f'{name}.gds'}"]
        listing = subprocess.run(command, capture_output=True, text=True, timeout=120).stdout.splitlines()
        labels = {line.split()[1] for line in listing if line.startswith("label ")}
        print(f"{name} {fields}: {sorted(labels)}")
        assert labels == set(cells[name]["ports"])

    # Match the array with its SPICE view in signoff
    assert shutil.which("signoff"), "signoff is not on PATH; it matches the array"
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "resistor_array.spice").write_text(
        netlist.spice_view("resistor_array", cells["resistor_array"], cells))
    command = ["signoff", "run", os.path.join(CASES, "resistor_drawn.toml"), "--only", "lvs", "-D",
               f"folder={tmp_path}"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True,
                            text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and "PASS  lvs" in result.stdout
