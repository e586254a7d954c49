"""Bit arrays of the ROM codes: drawn from one description, differing only in their Via1 shapes"""

import json
import os
import subprocess

import klayout.db as db
import pytest

from javelin_bias import netlist
from javelin_bias import spec as specs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "javelin_bias", "layout", "build.py")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
ARRAYS = [f"{rom.cell}_array" for rom in specs.ROM_CODES]
SENSE = netlist.SENSE_CELL
VIA1 = (19, 0)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The three arrays drawn from the description that make views writes."""
    folder = tmp_path_factory.mktemp("arrays")
    assert netlist.main(["--rom", "--parts", "--cells", str(folder / "cells"),
                         "--description", str(folder / "rom_parts.json")]) == 0
    scratch = folder / "scratch"
    scratch.mkdir()
    command = ["klayout", "-zz", "-r", BUILD, "-rd", f"description={folder / 'rom_parts.json'}",
               "-rd", f"out={folder / 'gds'}", "-rd", f"only={','.join(ARRAYS + [SENSE])}"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, TMPDIR=str(scratch)),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(folder / "rom_parts.json") as handle:
        cells = json.load(handle)["cells"]
    return folder / "gds", cells


def regions(path):
    """Every layer of a drawn cell, flattened and merged."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index)).merged()
    return found


def test_codes_differ_only_in_their_via1(drawn):
    folder, cells = drawn
    layers = {name: regions(folder / f"{name}.gds") for name in ARRAYS}
    first = layers[ARRAYS[0]]
    for name in ARRAYS[1:]:
        other = layers[name]
        assert set(other) == set(first), name
        different = [layer for layer in first if not (first[layer] ^ other[layer]).is_empty()]
        print(f"{ARRAYS[0]} against {name}: layers that differ {different}")
        assert different == [VIA1], name


def test_one_bit_line_via_for_each_1(drawn):
    folder, cells = drawn
    for name in ARRAYS:
        ones = sum(tile["bit"] for tile in cells[name]["tiles"])
        vias = regions(folder / f"{name}.gds")[VIA1].count()
        print(f"{name}: {ones} ones, {vias} Via1 shapes")
        assert vias == ones + 64, "one VSS via per tile and one bit line via per 1"


def test_views_of_the_array_are_those_of_the_code_cells_array():
    parts = netlist.describe_rom_parts(specs.ROM_CODES)
    paths = netlist.describe_rom(specs.ROM_CODES)
    for rom in specs.ROM_CODES:
        array = [record for record in netlist.records(parts[f"{rom.cell}_array"], parts)]
        path = [record for record in netlist.records(paths[rom.cell], paths) if record["place"][0] < 8]
        assert array == path, rom.cell
        abut = parts[f"{rom.cell}_array_abut"]
        assert abut["shared"] == ["VSS"] + [f"WL{index}" for index in range(8)]
        assert len(netlist.records(abut, parts)) == 128


def pin_boxes(path, pin_layer, text_layer):
    """Pin boxes of the top cell by their label."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = [shape.text for shape in top.shapes(layout.layer(*text_layer)).each()]
    found = {}
    for shape in top.shapes(layout.layer(*pin_layer)).each():
        box = shape.bbox()
        for text in texts:
            if box.contains(text.trans.disp.to_p()):
                found[text.string] = box
    return found, layout, top


def test_each_bit_line_meets_the_sense_column_on_a_straight_track(drawn):
    folder, cells = drawn
    array, _, _ = pin_boxes(folder / f"{ARRAYS[0]}.gds", (10, 2), (10, 25))
    sense, layout, top = pin_boxes(folder / f"{SENSE}.gds", (10, 2), (10, 25))
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    boundary = top.bbox_per_layer(layout.layer(189, 4))
    for column in range(8):
        line = f"BL{column}"
        print(f"{line}: array {array[line].left}..{array[line].right}, sense {sense[line].left}..{sense[line].right}")
        assert (sense[line].left, sense[line].right) == (array[line].left, array[line].right)
        assert sense[line].top == boundary.top

        # The Metal2 that carries the line is one rectangle, straight down from the top edge
        track = [polygon for polygon in metal2.each() if polygon.bbox().contains(sense[line].center())]
        assert len(track) == 1 and track[0].is_box(), line
        assert track[0].bbox().width() == sense[line].width()


def test_sense_column_guards_its_nmos_in_one_ring(drawn):
    folder, _ = drawn
    with open(folder / f"{SENSE}.rings.json") as handle:
        records = json.load(handle)["rings"]
    assert [(record["cell"], record["tap"]) for record in records] == [(f"{SENSE}_nmos", "ptap")]


def test_sense_column_refuses_a_source_finger_wider_than_its_column(tmp_path, drawn):
    _, cells = drawn
    sense = dict(cells[SENSE], source=dict(cells[SENSE]["source"], ng=4))
    (tmp_path / "parts.json").write_text(json.dumps({"cells": {SENSE: sense}}))
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    result = subprocess.run(["klayout", "-zz", "-r", BUILD, "-rd", f"description={tmp_path / 'parts.json'}",
                             "-rd", f"out={tmp_path / 'gds'}"],
                            env=dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, TMPDIR=str(scratch)),
                            capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode == 1
    assert f"{SENSE}: a source finger of 1000 nm does not fit the 1020 nm column" in result.stderr
    assert not (tmp_path / "gds" / f"{SENSE}.gds").exists()
