"""Whole ROM read paths: array, sense column and the mirror laid out as one cell"""

import json
import os
import subprocess

import klayout.db as db
import pytest

from javelin_bias import netlist
from javelin_bias import spec as specs
from javelin_bias.checks import rings
from javelin_bias.layout import rom_path
from javelin_bias.layout.draw import BuildError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "javelin_bias", "layout", "build.py")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
CELLS = [rom.cell for rom in specs.ROM_CODES]
MIRROR = "body_mirror_pmos"
VIA1 = (19, 0)
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
SHAPES = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}


def draw(folder, description, only=""):
    """Draw the cells of a description with KLayout, as make gds does; returns the process."""
    scratch = folder / "scratch"
    scratch.mkdir(exist_ok=True)
    command = ["klayout", "-zz", "-r", BUILD, "-rd", f"description={description}", "-rd", f"out={folder / 'gds'}"]
    command += ["-rd", f"only={only}"] if only else []
    print("running", " ".join(command))
    return subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, TMPDIR=str(scratch)),
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The three read paths and the mirror drawn from the descriptions that make views writes."""
    folder = tmp_path_factory.mktemp("paths")
    assert netlist.main(["--rom", "--cells", str(folder / "cells"), "--description", str(folder / "rom.json")]) == 0
    assert netlist.main(["--cells", str(folder / "cells"), "--description", str(folder / "cells.json")]) == 0
    for description, only in ((folder / "rom.json", ""), (folder / "cells.json", MIRROR)):
        result = draw(folder, description, only)
        assert result.returncode == 0, result.stdout + result.stderr
    with open(folder / "rom.json") as handle:
        description = json.load(handle)
    return folder, description


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def regions(layout, cell):
    """Every layer that holds shapes under a cell, flattened and merged; texts are left out."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        if info.datatype != 25 and not shapes.is_empty():
            found[(info.layer, info.datatype)] = shapes
    return found


def test_description_holds_the_mirror_apart(drawn):
    folder, description = drawn
    print("cells", sorted(description["cells"]), "subcells", sorted(description["subcells"]))
    assert sorted(description["cells"]) == sorted(CELLS)
    assert list(description["subcells"]) == [MIRROR]
    assert all(cell["kind"] == "rom_path" for cell in description["cells"].values())


def test_mirror_is_placed_unchanged(drawn):
    folder, _ = drawn
    alone_layout, alone = read(folder / "gds" / f"{MIRROR}.gds")
    expected = regions(alone_layout, alone)
    for name in CELLS:
        layout, top = read(folder / "gds" / f"{name}.gds")
        placed = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == MIRROR]
        print(f"{name}: {len(placed)} placement of {MIRROR} at {[p.trans.to_s() for p in placed]}")
        assert len(placed) == 1 and placed[0].trans == db.Trans(0, 0)
        found = regions(layout, layout.cell(placed[0].cell_index))
        assert set(found) == set(expected), name
        differ = [layer for layer in expected if not (expected[layer] ^ found[layer]).is_empty()]
        assert differ == [], f"{name}: the mirror differs on {differ}"


def test_codes_differ_only_in_their_via1(drawn):
    folder, _ = drawn
    layers = {name: regions(*read(folder / "gds" / f"{name}.gds")) for name in CELLS}
    first = layers[CELLS[0]]
    for name in CELLS[1:]:
        different = [layer for layer in first if not (first[layer] ^ layers[name][layer]).is_empty()]
        print(f"{CELLS[0]} against {name}: layers that differ {different}")
        assert different == [VIA1], name


def test_inner_nets_are_labelled_on_metal_in_the_top_cell(drawn):
    folder, description = drawn
    wanted = [f"BL{index}" for index in range(8)] + ["IN", "OUT", "PBIAS", "CBIAS", "DMID", "xmirror_VG", "xmirror_VX", "xmirror_VC"]
    for name in CELLS:
        layout, top = read(folder / "gds" / f"{name}.gds")
        placed = {}
        for metal, (layer, datatype) in TEXTS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            metal_shapes = db.Region(top.begin_shapes_rec(layout.find_layer(*SHAPES[metal])))
            for shape in top.shapes(index).each():
                point = shape.text.trans.disp.to_p()
                on_metal = not (metal_shapes & db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                placed[shape.text.string] = (metal, on_metal)
        print(f"{name}: top-cell labels {sorted(placed)}")
        missing = [net for net in wanted + description["cells"][name]["ports"] if net not in placed]
        assert missing == [], f"{name}: no label for {missing}"
        assert [net for net, (_, on_metal) in placed.items() if not on_metal] == [], name


def test_missing_mirror_description_names_the_mirror(drawn, tmp_path):
    folder, description = drawn
    broken = dict(description, subcells={})
    (tmp_path / "rom.json").write_text(json.dumps(broken))
    result = draw(tmp_path, tmp_path / "rom.json", CELLS[0])
    print(result.stderr.strip())
    assert result.returncode != 0
    assert f"holds no mirror cell {MIRROR}" in result.stderr


def test_ring_count_needs_the_mirror(drawn):
    _, description = drawn
    cells = dict(description["cells"])
    with pytest.raises(rings.RingError, match=f"holds no mirror cell {MIRROR}"):
        rings.expected_rings(CELLS[0], cells)
    counted = rings.expected_rings(CELLS[0], {**description["subcells"], **cells})
    print(f"{CELLS[0]}: {counted} rings expected")
    assert counted == 1 + 1 + len(description["subcells"][MIRROR]["rows"]) + 1


class Layers:
    """The layer table of a drawer, for a check that reads shapes only."""

    def __init__(self, layout):
        self.layout = layout
        self.layer = {"Metal2": layout.layer(10, 0)}


def tracks(shift=0, leave_out=None):
    """A block with one Metal2 track for each landing, from its wire at the left to x = 0, and the wires' label
    points; shift moves every track's left end."""
    layout = db.Layout()
    block = layout.create_cell("block")
    labels = {}
    for landings in rom_path.LANDINGS.values():
        for net, x, y in landings:
            if net == leave_out:
                continue
            labels[net] = db.Point(x - 300, y)
            block.shapes(layout.layer(10, 0)).insert(db.Box(x - 450 + shift, y - 150, 0, y + 150))
    return Layers(layout), block, labels


def test_landings_on_their_own_tracks_pass():
    drawer, block, labels = tracks()
    rom_path.check_landings(drawer, "path", block, labels)


def test_landing_off_its_track_names_the_net():
    drawer, block, labels = tracks(shift=600)
    with pytest.raises(BuildError, match="the landing of IN at .* is not on the mirror's Metal2 track of IN"):
        rom_path.check_landings(drawer, "path", block, labels)


def test_landing_on_another_nets_track_names_the_net():
    drawer, block, labels = tracks()
    labels["IN"] = db.Point(labels["IN"].x - 600, labels["IN"].y)
    with pytest.raises(BuildError, match="track of IN"):
        rom_path.check_landings(drawer, "path", block, labels)


def test_mirror_without_a_landing_net_names_it():
    drawer, block, labels = tracks(leave_out="BODY")
    with pytest.raises(BuildError, match="names no net BODY"):
        rom_path.check_landings(drawer, "path", block, labels)
