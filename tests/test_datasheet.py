"""Datasheets from the sign-off runs: reading the run, the margin, and the comparison with a new run"""

import json
import os
import re

import pytest

from javelin_bias import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURES = os.path.join(ROOT, "tests", "fixtures", "datasheet")

MAX_ROW = {"name": "compliance", "max": 5.0, "figure": "vout.droop_pct", "unit": "%"}
MIN_ROW = {"name": "margin", "min": 100.0, "figure": "read.margin_mv", "unit": "mV"}


def report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": figures}))
    return str(path)


def test_row_missing_from_the_report(tmp_path):
    path = report(tmp_path, {"spec.compliance": 1.0})
    found = datasheet.read_report(path)
    assert datasheet.row_value(found, "compliance", path) == 1.0
    with pytest.raises(datasheet.DatasheetError, match="has no figure of the row supply"):
        datasheet.row_value(found, "supply", path)


@pytest.mark.parametrize("value", ["1.0", None, True, float("nan")])
def test_value_that_is_not_a_number(tmp_path, value):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"spec.compliance": value}}))
    with pytest.raises(datasheet.DatasheetError, match="the figure of the row compliance is .*, not a number"):
        datasheet.row_value(datasheet.read_report(str(path)), "compliance", str(path))


def test_report_that_is_not_json_or_missing(tmp_path):
    (tmp_path / "report.json").write_text("{figures: oops")
    with pytest.raises(datasheet.DatasheetError, match="report.json is not JSON"):
        datasheet.read_report(str(tmp_path / "report.json"))
    with pytest.raises(datasheet.DatasheetError, match="gone.json does not exist"):
        datasheet.read_report(str(tmp_path / "gone.json"))
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(datasheet.DatasheetError, match="holds no figures"):
        datasheet.read_report(str(tmp_path / "list.json"))


def test_margin_of_a_max_row_and_a_min_row_in_both_senses():
    assert datasheet.margin(MAX_ROW, 4.0) == pytest.approx(0.2)
    assert datasheet.margin(MAX_ROW, 6.0) == pytest.approx(-0.2)
    assert datasheet.margin(MIN_ROW, 120.0) == pytest.approx(0.2)
    assert datasheet.margin(MIN_ROW, 80.0) == pytest.approx(-0.2)
    with pytest.raises(datasheet.DatasheetError, match="has no limit"):
        datasheet.margin({"name": "loose"}, 1.0)


def test_worst_points_of_every_form_of_place():
    values = {"a": [("tt temp=-40 vdd=0.9", 1.0), ("ss temp=125 vdd=0.9", 2.0)],
              "b": [("ss temp=125", 3.0)], "c": [("ss temp=125 vdd=0.9, sigma of 40 samples", 0.38)],
              "d": [("tt temp=27 vdd=1.2 sample 3", 0.0)], "e": [("the bounding box of cell", 18255.0)],
              "f": [("ss", 54.8)], "g": [("tt temp=hot", 1.0)]}
    assert datasheet.worst_point(values, "a", 2.0, "v") == ("ss", "125", "0.9")
    assert datasheet.worst_point(values, "a", 1.0, "v") == ("tt", "-40", "0.9")
    assert datasheet.worst_point(values, "b", 3.0, "v") == ("ss", "125", None)
    assert datasheet.worst_point(values, "c", 0.38, "v") == ("ss", "125", "0.9")
    assert datasheet.worst_point(values, "d", 0.0, "v") == ("tt", "27", "1.2")
    assert datasheet.worst_point(values, "e", 18255.0, "v") == (None, None, None)
    assert datasheet.worst_point(values, "f", 54.8, "v") == ("ss", None, None)
    with pytest.raises(datasheet.DatasheetError, match="the point 'tt temp=hot' of g cannot be read"):
        datasheet.worst_point(values, "g", 1.0, "v")
    with pytest.raises(datasheet.DatasheetError, match="lists no point of the row a at its worst value 5"):
        datasheet.worst_point(values, "a", 5.0, "v")


def test_point_cells_take_the_corner_and_the_sweep():
    corners = {"ss": {"temp": 125, "vdd": 0.9}}
    assert datasheet.point_text(MAX_ROW, ("ss", None, None), corners) == ["ss", "125 C", "0.9 V"]
    supply = dict(MAX_ROW, figure="supply.change_pct")
    assert datasheet.point_text(supply, ("ss", "125", None), corners) == ["ss", "125 C", "swept"]
    assert datasheet.point_text(MAX_ROW, (None, None, None), corners) == ["", "", ""]


def test_garbled_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncompliance,tt temp=27 vdd=1.2,1.5,%,layout\n"
                    "compliance,ss temp=125 vdd=0.9,oops,%,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="values.csv, line 3: the value 'oops' of compliance"):
        datasheet.read_values(str(path))
    path.write_text("name,value\n")
    with pytest.raises(datasheet.DatasheetError, match="has no row, where and value columns"):
        datasheet.read_values(str(path))


TABLE = """Specification
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
   * - compliance
     - change
     - at most 2 %
     - {value} %

Curves
------
"""


def test_comparison_at_the_tolerance_and_with_a_missing_row():
    committed = datasheet.figures_of(TABLE.format(value="1.0000"), "committed")
    assert committed == {"compliance": 1.0}
    inside = datasheet.figures_of(TABLE.format(value="1.00099"), "new")
    outside = datasheet.figures_of(TABLE.format(value="1.00101"), "new")
    assert datasheet.compare(committed, inside) == []
    assert datasheet.compare(committed, outside) == ["compliance: 1.00101 in the new run against 1"]
    assert datasheet.compare(outside, committed) == ["compliance: 1 in the new run against 1.00101"]
    assert datasheet.compare(committed, {}) == ["compliance is in the committed datasheet only"]
    assert datasheet.compare({}, committed) == ["compliance is in the new datasheet only"]


def test_garbled_datasheet_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="has no Specification section"):
        datasheet.figures_of("Datasheet\n=========\n", "d")
    with pytest.raises(datasheet.DatasheetError, match="the worst value 'n/a %' of the row compliance"):
        datasheet.figures_of(TABLE.format(value="n/a"), "d")


def test_main_writes_nothing_without_a_run(tmp_path, capsys):
    status = datasheet.main(["--config", "mirror", "--benches", "benches", "--commit", "0000000",
                             "--run", str(tmp_path / "none"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "report.json does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
    assert datasheet.main(["--compare", str(tmp_path / "a.rst"), str(tmp_path / "b.rst")]) == 2


@pytest.mark.parametrize("cell, config", [("body_mirror_pmos", "mirror"), ("body_mirror_pmos_hv", "mirror_hv")])
def test_committed_datasheet_against_its_report_by_hand(cell, config):
    """copy_gain of the committed datasheet against the report.json of the run it names.

    The row holds |Iout/Iin - 1| to at most 5 %, so its margin is (5 - worst) / 5.
    """
    with open(os.path.join(FIXTURES, f"{config}_report.json")) as handle:
        worst = json.load(handle)["figures"]["spec.copy_gain"]
    with open(os.path.join(ROOT, "doc", f"datasheet_{cell}.rst")) as handle:
        text = handle.read()
    assert text.startswith(f".. {cell} datasheet, generated by javelin_bias.datasheet")
    row = re.search(r"^   \* - copy_gain\n((?:     - .*\n)+)", text, re.M).group(1).splitlines()
    cells = [line[len("     - "):] for line in row]
    print(f"{cell}: report {worst}, datasheet {cells[2]}, margin {cells[6]}")
    assert float(cells[2].split()[0]) == pytest.approx(worst, rel=1e-4)
    assert cells[6] == f"{(5 - worst) / 5 * 100:.1f} %"
    for name in ("ratio", "input", "output", "mismatch"):
        assert os.path.exists(os.path.join(ROOT, "doc", f"{cell}_{name}.png")), name
