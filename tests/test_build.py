"""Layout build in KLayout"""

import json
import os
import shutil
import subprocess

import pytest

from javelin_bias import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "javelin_bias", "layout", "build.py")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")

# Thick oxide spacings in a drawn GDS, in nm
OXIDE_CHECK = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
oxide = db.Region(top.begin_shapes_rec(layout.layer(44, 0))).merged()
activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
print("oxide", oxide.count())
print("TGO.e", oxide.space_check(860).count())
print("TGO.b", oxide.separation_check(activ.outside(oxide), 270).count())
"""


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


def test_hv_pair_gets_one_oxide_box_clear_of_its_ring(tmp_path):
    description = tmp_path / "cells.json"
    assert netlist.main(["--cells", str(tmp_path / "cells"), "--description", str(description)]) == 0
    cells = json.loads(description.read_text())
    row = cells["cells"]["cc_mirror"]["rows"][0]
    assert len(row["lines"]) > 1
    row.update(model="sg13_hv_pmos", pcell="pmosHV", l=1.0)
    description.write_text(json.dumps(cells))

    environment = empty_home(tmp_path)
    environment["KLAYOUT_PATH"] = KIT_KLAYOUT
    result = klayout(tmp_path, environment, only="cc_mirror")
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    script = tmp_path / "oxide.py"
    script.write_text(OXIDE_CHECK)
    command = ["klayout", "-b", "-r", str(script), "-rd", f"gds={tmp_path / 'gds' / 'cc_mirror.gds'}"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.split() == ["oxide", "1", "TGO.e", "0", "TGO.b", "0"]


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


# Texts of the top cell: (layer, datatype, string)
TEXT_CHECK = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
for layer, datatype in ((8, 2), (8, 25)):
    for shape in top.shapes(layout.layer(layer, datatype)).each():
        if shape.is_text():
            print("text", layer, datatype, shape.text.string)
        else:
            print("pin", layer, datatype)
"""


def list_gds(tmp_path, check, cell):
    """Lines that a KLayout script prints about a drawn GDS."""
    script = tmp_path / "check.py"
    script.write_text(check)
    command = ["klayout", "-b", "-r", str(script), "-rd", f"gds={tmp_path / 'gds' / (cell + '.gds')}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120).stdout.split("\n")


def test_block_names_its_inner_nets_without_pins(tmp_path):
    environment = empty_home(tmp_path)
    environment["KLAYOUT_PATH"] = KIT_KLAYOUT
    result = klayout(tmp_path, environment, only="body_mirror_pmos")
    assert result.returncode == 0, result.stderr
    listing = list_gds(tmp_path, TEXT_CHECK, "body_mirror_pmos")
    texts = {line.split()[3] for line in listing if line.startswith("text 8 25")}
    pins = sum(1 for line in listing if line.startswith("pin 8 2"))
    print(f"texts {sorted(texts)}, {pins} pin shapes")
    ports = {"VDD", "VSS", "IREF", "IN", "BODY", "OUT"}
    assert texts == ports | {"VG", "VX", "VC"}
    assert pins == len(ports)


# Active box of every finger in a drawn GDS: height and top, in nm
FINGER_CHECK = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
activ = layout.layer(1, 0)
poly = layout.layer(5, 0)
found = top.begin_instances_rec()
while not found.at_end():
    cell = found.inst_cell()
    box = cell.bbox_per_layer(activ)
    # A finger is a cell that holds both Activ and GatPoly itself
    if not cell.shapes(activ).is_empty() and not cell.shapes(poly).is_empty():
        placed = box.transformed(found.trans() * found.inst_trans())
        print("finger", placed.height(), placed.top)
    found.next()
"""


def narrow_m2(tmp_path, width):
    """A description whose cc_mirror gives M2 fingers of its own width."""
    description = tmp_path / "cells.json"
    assert netlist.main(["--cells", str(tmp_path / "cells"), "--description", str(description)]) == 0
    cells = json.loads(description.read_text())
    row = cells["cells"]["cc_mirror"]["rows"][0]
    row["devices"]["M2"]["w"] = width
    description.write_text(json.dumps(cells))
    return row


def test_narrower_device_is_drawn_at_its_width_with_level_tops(tmp_path):
    row = narrow_m2(tmp_path, 3.0)
    assert row["w"] == 6.0
    environment = empty_home(tmp_path)
    environment["KLAYOUT_PATH"] = KIT_KLAYOUT
    result = klayout(tmp_path, environment, only="cc_mirror")
    assert result.returncode == 0, result.stderr
    listing = list_gds(tmp_path, FINGER_CHECK, "cc_mirror")
    fingers = [tuple(int(value) for value in line.split()[1:]) for line in listing if line.startswith("finger ")]
    narrow = [top for height, top in fingers if height == 3000]
    wide = [top for height, top in fingers if height == 6000]
    lines = len(row["lines"])
    print(f"{len(narrow)} narrow and {len(wide)} wide fingers on {lines} lines")
    assert len(narrow) == row["devices"]["M2"]["units"]
    assert len(wide) == row["devices"]["M1"]["units"] + 2 * lines
    assert len(fingers) == len(narrow) + len(wide)
    assert set(narrow) <= set(wide)


def test_netlist_writes_a_device_at_its_own_width():
    row = {"name": "pair", "model": "sg13_lv_pmos", "w": 2.0, "l": 1.0, "gate": "G", "well": "B",
           "devices": {"MA": {"s": "S", "d": "A", "units": 4}, "MB": {"s": "S", "d": "B", "units": 4, "w": 1.0}},
           "lines": [[]]}
    lines = netlist.row_devices(row, dummies=False)
    print(lines)
    assert " w=8u " in lines[0] and " w=4u " in lines[1]


def test_device_wider_than_its_row_stops_the_build(tmp_path):
    row = narrow_m2(tmp_path, 6.5)
    assert row["w"] == 6.0
    environment = empty_home(tmp_path)
    environment["KLAYOUT_PATH"] = KIT_KLAYOUT
    result = klayout(tmp_path, environment, only="cc_mirror")
    print(result.stderr)
    assert result.returncode != 0
    assert "M2 has fingers of 6500 nm" in result.stderr
