"""Guard ring closure check"""

import json
import os

import klayout.db as db
import pytest

from javelin_bias.checks import gds, rings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Ring of 360 nm around a 10 um hole, in nm
OUTER = (0, 0, 10720, 10720)
WIDTH = 360
GATE = (5000, 5000, 5130, 6000)


def draw(tmp_path, gap=None, sliver=None, sides=("bottom", "top", "left", "right"), gate=GATE, layers=None):
    """A ptap ring in the cell 'island' with one gate inside, its records and its description."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("island")
    left, bottom, right, upper = OUTER
    boxes = {
        "bottom": db.Box(left, bottom, right, bottom + WIDTH),
        "top": db.Box(left, upper - WIDTH, right, upper),
        "left": db.Box(left, bottom, left + WIDTH, upper),
        "right": db.Box(right - WIDTH, bottom, right, upper),
    }
    ring = db.Region()
    for side in sides:
        ring.insert(boxes[side])
    if gap is not None:
        ring -= db.Region(db.Box(left, gap, left + WIDTH, gap + 20))
    if sliver is not None:
        ring.insert(db.Box(left, sliver - 5, left + WIDTH, sliver + 25))
    for name in layers or ("Activ", "Metal1", "pSD"):
        top.shapes(layout.layer(*rings.LAYERS[name])).insert(ring.merged() if name != "pSD" else ring.sized(100))
    contact = layout.layer(*rings.LAYERS["Cont"])
    for side in sides:
        centre = boxes[side].center()
        top.shapes(contact).insert(db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80))
    top.shapes(layout.layer(*rings.LAYERS["GatPoly"])).insert(db.Box(*gate))
    layout.write(str(tmp_path / "island.gds"))

    record = {"cell": "island", "tap": "ptap", "outer": list(OUTER), "width": WIDTH, "name": "island ring 1",
              "trans": db.ICplxTrans().to_s()}
    (tmp_path / "island.rings.json").write_text(json.dumps({"rings": [record]}))
    (tmp_path / "cells.json").write_text(json.dumps({"cells": {"island": {"kind": "island", "rows": []}}}))


def check(tmp_path, capsys):
    status = rings.main(["--descriptions", str(tmp_path / "cells.json"), "--gds", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, captured.out + captured.err


def test_closed_ring_passes(tmp_path, capsys):
    draw(tmp_path)
    status, text = check(tmp_path, capsys)
    assert status == 0
    assert "island ring 1 (ptap): closed" in text and "1 cells judged, 0 failures" in text


def test_gap_of_20_nm_fails(tmp_path, capsys):
    draw(tmp_path, gap=5000)
    status, text = check(tmp_path, capsys)
    assert status == 1
    assert "ring open: Activ missing at (0.000, 5.000) um: island, island ring 1" in text


def test_sliver_of_5_nm_overlap_closes_the_gap(tmp_path, capsys):
    draw(tmp_path, gap=5000, sliver=5000)
    assert check(tmp_path, capsys)[0] == 0


def test_missing_side_fails(tmp_path, capsys):
    draw(tmp_path, sides=("bottom", "top", "left"))
    status, text = check(tmp_path, capsys)
    assert status == 1
    assert "no contact on the right side" in text and "Metal1 missing" in text


def test_device_just_outside_the_hole_fails(tmp_path, capsys):
    draw(tmp_path, gate=(5000, 5000, 5130, OUTER[3] - WIDTH + 5))
    status, text = check(tmp_path, capsys)
    assert status == 1
    assert "device outside ring" in text


def test_device_at_the_edge_of_the_hole_passes(tmp_path, capsys):
    draw(tmp_path, gate=(5000, 5000, 5130, OUTER[3] - WIDTH))
    assert check(tmp_path, capsys)[0] == 0


def test_ring_count_below_the_description_fails(tmp_path, capsys):
    draw(tmp_path)
    (tmp_path / "island.rings.json").write_text(json.dumps({"rings": []}))
    status, text = check(tmp_path, capsys)
    assert status == 1
    assert "ring missing" in text


@pytest.mark.parametrize("damage, says", [
    ("gds", "island.gds: is missing"),
    ("garbled gds", "cannot be read"),
    ("records", "island.rings.json is missing"),
    ("garbled records", "cannot be read"),
    ("description", "cells.json is missing"),
])
def test_missing_or_unreadable_input_fails(tmp_path, capsys, damage, says):
    draw(tmp_path)
    files = {"gds": "island.gds", "records": "island.rings.json", "description": "cells.json"}
    name = files[damage.split()[-1]]
    if damage.startswith("garbled"):
        (tmp_path / name).write_bytes(b"\x00\x06\x00\x02not a stream")
    else:
        os.remove(tmp_path / name)
    status, text = check(tmp_path, capsys)
    assert status == 2
    assert says in text


def test_missing_layer_fails(tmp_path, capsys):
    draw(tmp_path, layers=("Activ", "pSD"))
    status, text = check(tmp_path, capsys)
    assert status == 2
    assert "no shapes on layer Metal1 8/0" in text


def test_built_cells_are_closed(capsys):
    missing = [path for path in gds.DESCRIPTIONS if not os.path.exists(os.path.join(ROOT, path))]
    assert not missing, f"{', '.join(missing)} missing; run make views"
    status = rings.main(["--descriptions", *[os.path.join(ROOT, path) for path in gds.DESCRIPTIONS],
                         "--gds", os.path.join(ROOT, "build", "gds")])
    text = capsys.readouterr().out
    print(text)
    assert status == 0
    assert "body_mirror_pmos ring 5 (ptap): closed" in text
