"""Own rule checks: LU.b, whole contacts, space beside wide metal"""

import os
import tomllib

import klayout.db as db
import pytest

from javelin_bias.checks import rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rules_cases.toml")
CELL = "planted"
FAR_METAL1 = [-200000, -200000, -199000, -199000]

with open(CASES, "rb") as handle:
    PLANTED = tomllib.load(handle)


def write_gds(path, boxes, cells=(CELL,)):
    """A GDS of one or more top cells with the boxes of each layer in the first."""
    layout = db.Layout()
    layout.dbu = 0.001
    created = [layout.create_cell(name) for name in cells]
    for layer, shapes in boxes.items():
        index = layout.layer(*rules.LAYERS[layer])
        for box in shapes:
            created[0].shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return str(path)


def run(capsys, *argv):
    status = rules.main(list(argv))
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, captured.out + captured.err


def check_case(tmp_path, capsys, check, boxes):
    path = write_gds(tmp_path / "planted.gds", boxes)
    return run(capsys, "--file", path, "--only", check)


def latchup_boxes(case):
    boxes = {layer: list(shapes) for layer, shapes in PLANTED["tie"].items()}
    if not case.get("tie_contact", True):
        boxes["Cont"] = []
    for layer in ("Activ", "pSD", "NWell", "Cont"):
        boxes.setdefault(layer, [])
        boxes[layer] += case.get(layer, [])
    return boxes


@pytest.mark.parametrize("case", PLANTED["latchup"], ids=lambda case: case["name"])
def test_latchup_case(tmp_path, capsys, case):
    status, text = check_case(tmp_path, capsys, "latchup", latchup_boxes(case))
    assert status == (1 if case["fails"] else 0)
    assert case["says"] in text


@pytest.mark.parametrize("case", PLANTED["contacts"], ids=lambda case: case["name"])
def test_contacts_case(tmp_path, capsys, case):
    status, text = check_case(tmp_path, capsys, "contacts", {"Cont": case["Cont"]})
    assert status == (1 if case["fails"] else 0)
    assert case["says"] in text


def line_pair(limit, width, run, space, wide_first):
    """A line of width beside one of the least width, both as long as run, space apart along x."""
    narrow = limit["least_width"]
    first, second = (width, narrow) if wide_first else (narrow, width)
    boxes = {limit["layer"]: [[0, 0, first, run], [first + space, 0, first + space + second, run]]}
    if limit["layer"] != "Metal1":
        boxes["Metal1"] = [FAR_METAL1]
    return boxes


WIDESPACE = [
    pytest.param(limit, wider, longer, under, wide_first,
                 id=f"{limit['rule']}-{limit['layer']}-{'wide' if wider else 'atwidth'}-"
                    f"{'long' if longer else 'atrun'}-{'under' if under else 'at'}-"
                    f"{'wide_first' if wide_first else 'narrow_first'}")
    for limit in PLANTED["widespace"]
    for wider, longer in ((True, True), (False, True), (True, False))
    for under in (False, True)
    for wide_first in (True, False)
]


@pytest.mark.parametrize("limit, wider, longer, under, wide_first", WIDESPACE)
def test_widespace_limit(tmp_path, capsys, limit, wider, longer, under, wide_first):
    width = limit["width"] + (10 if wider else 0)
    run = limit["run"] + (10 if longer else 0)
    space = limit["space"] - (5 if under else 0)
    boxes = line_pair(limit, width, run, space, wide_first)
    status, text = check_case(tmp_path, capsys, "widespace", boxes)
    caught = wider and longer and under
    assert status == (1 if caught else 0)
    if caught:
        assert f"FAIL {limit['rule']}: {space / 1000:.3f} um space over a {run / 1000:.3f} um run" in text
    if not wider:
        assert f"{limit['rule']} on {limit['layer']} (no line wider than {limit['width'] / 1000:g} um)" in text


@pytest.mark.parametrize("left, right", [(500, 300), (300, 500)])
def test_widespace_reports_the_least_space(tmp_path, capsys, left, right):
    boxes = {"Metal1": [[0, 0, 160, 2000], [160 + left, 0, 560 + left, 2000],
                        [560 + left + right, 0, 720 + left + right, 2000]]}
    status, text = check_case(tmp_path, capsys, "widespace", boxes)
    assert status == 0
    assert "M1.e on Metal1 (least space 0.300 um)" in text


def test_widespace_notch_of_one_line(tmp_path, capsys):
    limit = PLANTED["widespace"][0]
    boxes = {"Metal1": [[0, 0, 400, 2000], [0, 0, 1000, 400], [615, 0, 1000, 2000]]}
    status, text = check_case(tmp_path, capsys, "widespace", boxes)
    assert status == 1
    assert f"FAIL {limit['rule']}: 0.215 um space" in text


def test_widespace_refuses_oblique_edge(tmp_path, capsys):
    layout = db.Layout()
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(*rules.LAYERS["Metal1"])).insert(
        db.Polygon([db.Point(0, 0), db.Point(1000, 1000), db.Point(1000, 0)]))
    path = tmp_path / "oblique.gds"
    layout.write(str(path))
    status, text = run(capsys, "--file", str(path), "--only", "widespace")
    assert status == 2
    assert "is not Manhattan" in text and "oblique.gds" in text


# Bad input
def test_garbled_gds_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "whole.gds", {"Cont": [[0, 0, 160, 160]]})
    data = open(path, "rb").read()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data[: len(data) // 2])
    status, text = run(capsys, "--file", str(garbled))
    assert status == 2
    assert "garbled.gds" in text


def test_missing_gds_fails(tmp_path, capsys):
    status, text = run(capsys, "--file", str(tmp_path / "absent.gds"))
    assert status == 2
    assert "absent.gds: is missing" in text


@pytest.mark.parametrize("check, layer", [("contacts", "Cont"), ("latchup", "Activ"), ("widespace", "Metal1")])
def test_missing_layer_fails(tmp_path, capsys, check, layer):
    boxes = {"Activ": [[0, 0, 1000, 1000]], "Cont": [[420, 420, 580, 580]], "Metal1": [[0, 0, 1000, 1000]]}
    del boxes[layer]
    status, text = check_case(tmp_path, capsys, check, boxes)
    assert status == 2
    assert f"planted.gds: has no layer {layer}" in text


def test_no_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    status, text = run(capsys, "--file", str(path))
    assert status == 2
    assert "empty.gds: has no top cell" in text


def test_two_top_cells_fail(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", {"Cont": [[0, 0, 160, 160]]}, cells=(CELL, "other"))
    status, text = run(capsys, "--file", path)
    assert status == 2
    assert "two.gds: has 2 top cells (other, planted), not one" in text


def test_cell_not_in_gds_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "one.gds", {"Cont": [[0, 0, 160, 160]]})
    status, text = run(capsys, "--file", path, "--cell", "absent")
    assert status == 2
    assert "one.gds: holds no cell absent" in text


def test_missing_description_fails(tmp_path, capsys):
    status, text = run(capsys, "--descriptions", str(tmp_path / "cells.json"), "--gds", str(tmp_path))
    assert status == 2
    assert "cells.json is missing" in text


def test_described_cells_are_judged(tmp_path, capsys):
    (tmp_path / "cells.json").write_text('{"cells": {"planted": {"kind": "island"}}}')
    boxes = latchup_boxes(PLANTED["latchup"][0])
    boxes["Metal1"] = [FAR_METAL1]
    write_gds(tmp_path / "planted.gds", boxes)
    status, text = run(capsys, "--descriptions", str(tmp_path / "cells.json"), "--gds", str(tmp_path))
    assert status == 0
    assert "rule check: 1 cells judged by latchup, contacts, widespace, 0 violations" in text
