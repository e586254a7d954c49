"""ROM bit tiles and the size read-back"""

import json
import os
import shutil
import subprocess

import pytest

from javelin_bias import netlist
from javelin_bias.checks import sizes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "javelin_bias", "layout", "build.py")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
CELLS = ("rom_bit_0", "rom_bit_1", "rom_bit_2x2")

# Via1 count of each cell: one VSS via per tile and one bit line via per 1
VIAS = {"rom_bit_0": 1, "rom_bit_1": 2, "rom_bit_2x2": 6}

# Vias, boundary, tile cells and labels of a drawn GDS, read in KLayout
READ_BACK = """
import json
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
labels = [shape.text.string for layer in ((8, 25), (10, 25))
          for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()]
boundary = db.Region(top.shapes(layout.layer(189, 4))).bbox()
print(json.dumps({"top": top.name, "vias": db.Region(top.begin_shapes_rec(layout.layer(19, 0))).count(),
                  "inside": top.bbox().inside(boundary), "boundary": str(boundary),
                  "tiles": sorted(layout.cell(index).name for index in top.each_child_cell()),
                  "labels": sorted(labels)}))
"""

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"
name = "test_rom_bit"

[library]
cells = ["rom_bit_1", "rom_bit_2x2", "matched_pair"]
layout = "build/gds/{cell}.gds"
schematic = "build/cells/{cell}.spice"
parasitics = "rc"
"""


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """SPICE views and description of the primitives at their default sizes."""
    folder = tmp_path_factory.mktemp("views")
    assert netlist.main(["--primitives", "--cells", str(folder / "cells"),
                         "--description", str(folder / "primitives.json")]) == 0
    return folder


def case(name):
    return os.path.join(CASES, name)


def run_sizes(extracted, view, cell):
    print(f"sizes on {os.path.basename(extracted)} against {os.path.basename(view)}")
    return sizes.main([cell, "--extracted", extracted, "--view", view])


def test_tiles_build(views, tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    environment = dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, TMPDIR=str(scratch))
    command = ["klayout", "-zz", "-r", BUILD, "-rd", f"description={views / 'primitives.json'}",
               "-rd", f"out={tmp_path / 'gds'}", "-rd", f"only={','.join(CELLS)}"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # Read back vias, boundary, tile cells and labels
    with open(views / "primitives.json") as handle:
        described = json.load(handle)["cells"]
    script = tmp_path / "read_back.py"
    script.write_text(READ_BACK)
    for cell in CELLS:
        gds = tmp_path / "gds" / f"{cell}.gds"
        result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}"], env=environment,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
        found = json.loads(result.stdout)
        print(f"{cell}: {found['vias']} vias, boundary {found['boundary']}, tiles {' '.join(found['tiles'])}, "
              f"labels {' '.join(found['labels'])}")
        assert found["top"] == cell
        assert found["vias"] == VIAS[cell]
        assert found["inside"]
        bits = {tile["bit"] for tile in described[cell]["tiles"]}
        assert found["tiles"] == sorted(f"{cell}_bit{bit}" for bit in bits)
        assert found["labels"] == sorted(described[cell]["ports"])


def test_sizes_pass_on_the_real_extraction(tmp_path):
    cells = ("rom_bit_1", "rom_bit_2x2", "matched_pair")
    missing = [path for cell in cells
               for path in (f"build/gds/{cell}.gds", f"build/cells/{cell}.spice")
               if not os.path.exists(os.path.join(ROOT, path))]
    assert not missing, f"{', '.join(missing)} missing; run make netlists gds first"
    assert shutil.which("signoff"), "signoff is not on PATH"
    config = tmp_path / "rom.toml"
    config.write_text(CONFIG)
    command = ["signoff", "extract", str(config), *cells, "--to", str(tmp_path / "extracted")]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True,
                            text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    for cell in cells:
        assert run_sizes(str(tmp_path / "extracted" / f"{cell}.spice"),
                         os.path.join(ROOT, "build", "cells", f"{cell}.spice"), cell) == 0


@pytest.mark.parametrize("extracted, cell, verdict", [
    ("sizes_rom_bit_1.spice", "rom_bit_1", 0),
    ("sizes_rom_bit_2x2.spice", "rom_bit_2x2", 0),
    ("sizes_rom_bit_1_wide.spice", "rom_bit_1", 1),
    ("sizes_rom_bit_2x2_missing.spice", "rom_bit_2x2", 1),
    ("sizes_rom_bit_2x2_extra.spice", "rom_bit_2x2", 1),
    ("sizes_garbled.spice", "rom_bit_1", 1),
    ("sizes_absent.spice", "rom_bit_1", 1),
])
def test_sizes_cases(views, extracted, cell, verdict):
    assert run_sizes(case(extracted), str(views / "cells" / f"{cell}.spice"), cell) == verdict


@pytest.mark.parametrize("old, new, verdict", [
    ("w=0.5u", "w=0.5004u", 0),
    ("w=0.5u", "w=0.501u", 1),
    ("w=0.5u", "w=0.499u", 1),
    ("l=0.13u", "l=0.131u", 1),
    ("l=0.13u", "l=0.129u", 1),
    ("w=0.5u", "w=0.5u m=2", 1),
    ("w=0.5u", "w=0.5u ng=2", 1),
    ("w=0.5u", "w=0.5x", 1),
    ("sg13_lv_nmos", "sg13_lv_pmos", 1),
])
def test_sizes_limits(views, tmp_path, old, new, verdict):
    text = open(case("sizes_rom_bit_1.spice")).read()
    assert text.count(old) == 1
    path = tmp_path / "rom_bit_1.spice"
    path.write_text(text.replace(old, new))
    print(f"{old} -> {new}")
    assert run_sizes(str(path), str(views / "cells" / "rom_bit_1.spice"), "rom_bit_1") == verdict


def test_sizes_parallel_finger_fails(views, tmp_path):
    text = open(case("sizes_rom_bit_2x2.spice")).read()
    line = next(line for line in text.splitlines() if line.startswith("X2 "))
    path = tmp_path / "rom_bit_2x2.spice"
    path.write_text(text.replace(line, line + "\n" + line.replace("X2 ", "X9 ", 1)))
    assert run_sizes(str(path), str(views / "cells" / "rom_bit_2x2.spice"), "rom_bit_2x2") == 1


def test_sizes_finger_split_passes(views, tmp_path):
    text = open(case("sizes_rom_bit_1.spice")).read()
    view = tmp_path / "view.spice"
    view.write_text(open(views / "cells" / "rom_bit_1.spice").read().replace("w=0.5u", "w=1u").replace("ng=1", "ng=2"))
    path = tmp_path / "rom_bit_1.spice"
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    path.write_text(text.replace(line, line + "\n" + line.replace("X0 ", "X1 ", 1)))
    assert run_sizes(str(path), str(view), "rom_bit_1") == 0


def test_sizes_matched_pair(views, tmp_path):
    view = str(views / "cells" / "matched_pair.spice")
    assert run_sizes(case("sizes_matched_pair.spice"), view, "matched_pair") == 0

    # Drop one finger of MA
    text = open(case("sizes_matched_pair.spice")).read()
    line = next(line for line in text.splitlines() if line.startswith("X5 "))
    path = tmp_path / "matched_pair.spice"
    path.write_text(text.replace(line + "\n", ""))
    assert run_sizes(str(path), view, "matched_pair") == 1


def test_sizes_empty_fails(views, tmp_path):
    path = tmp_path / "rom_bit_1.spice"
    path.write_text("")
    assert run_sizes(str(path), str(views / "cells" / "rom_bit_1.spice"), "rom_bit_1") == 1
