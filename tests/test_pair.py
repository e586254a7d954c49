"""Matched pair layout"""

import json
import os
import shutil
import subprocess

import pytest

from javelin_bias import netlist
from javelin_bias import spec as specs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "javelin_bias", "layout", "build.py")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")

# Metal2 and Via1 of the labelled nets of a drawn GDS
NET_CHECK = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
metal1 = l2n.make_layer(layout.layer(8, 0), "metal1")
labels = l2n.make_text_layer(layout.layer(8, 25), "labels")
via1 = l2n.make_layer(layout.layer(19, 0), "via1")
metal2 = l2n.make_layer(layout.layer(10, 0), "metal2")
for layer in (metal1, via1, metal2):
    l2n.connect(layer)
l2n.connect(metal1, via1)
l2n.connect(via1, metal2)
l2n.connect(metal1, labels)
l2n.extract_netlist()
circuit = l2n.netlist().circuit_by_name(top.name)
found = {}
for name in nets.split(","):
    net = circuit.net_by_name(name)
    if net is None:
        print("missing", name)
        continue
    found[name] = l2n.shapes_of_net(net, metal2, True).merged()
    print("net", name, found[name].count(), l2n.shapes_of_net(net, via1, True).count())
for first in found:
    for second in found:
        if first < second and not found[first].interacting(found[second]).is_empty():
            print("touch", first, second)
"""


def environment(tmp_path):
    home = tmp_path / "home"
    home.mkdir(parents=True)
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    return dict(os.environ, HOME=str(home), TMPDIR=str(scratch), KLAYOUT_PATH=KIT_KLAYOUT)


@pytest.fixture(scope="module", params=["sg13_lv_nmos", "sg13_lv_pmos"])
def built(request, tmp_path_factory):
    """Describe and draw the pair and its abutted form for one device."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    tmp_path = tmp_path_factory.mktemp(request.param)
    pair = specs.PairSpec(device=request.param)
    cells = netlist.describe_primitives([pair])
    description = tmp_path / "primitives.json"
    description.write_text(json.dumps({"generator": netlist.GENERATOR, "spec": "primitives", "cells": cells}))

    only = f"{pair.cell},{pair.cell}_abut"
    command = ["klayout", "-zz", "-r", BUILD, "-rd", f"description={description}",
               "-rd", f"out={tmp_path / 'gds'}", "-rd", f"only={only}"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=environment(tmp_path), capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return tmp_path, pair, cells, result


def test_pair_builds(built):
    tmp_path, pair, cells, result = built
    assert result.returncode == 0
    for name in (pair.cell, pair.cell + "_abut"):
        size = (tmp_path / "gds" / f"{name}.gds").stat().st_size
        print(f"{name}.gds holds {size} bytes")
        assert size > 1000


def test_gate_tracks_stand_apart(built):
    tmp_path, pair, cells, result = built
    assert result.returncode == 0, result.stderr
    row = cells[pair.cell]["rows"][0]

    # Count the runs of adjacent fingers of each gate net
    runs = {}
    for fingers in row["lines"]:
        previous = None
        for name, _, _ in fingers:
            gate = row["devices"][name]["g"]
            if gate != previous:
                runs[gate] = runs.get(gate, 0) + 1
            previous = gate
    print("runs of fingers by gate net", runs)

    script = tmp_path / "nets.py"
    script.write_text(NET_CHECK)
    gds = tmp_path / "gds" / f"{pair.cell}.gds"
    command = ["klayout", "-b", "-r", str(script), "-rd", f"gds={gds}", "-rd", "nets=GA,GB,DA,DB,S"]
    print("running", " ".join(command))
    check = subprocess.run(command, env=environment(tmp_path / "check"), capture_output=True, text=True,
                           timeout=120)
    print(check.stdout, check.stderr)
    assert check.returncode == 0
    lines = check.stdout.split("\n")

    # One Metal2 track per gate net, a via on each run and one in the channel
    nets = {line.split()[1]: line.split()[2:] for line in lines if line.startswith("net ")}
    assert set(nets) == {"GA", "GB", "DA", "DB", "S"}
    for gate in ("GA", "GB"):
        assert nets[gate] == ["1", str(runs[gate] + 1)]
    assert [line for line in lines if line.startswith("touch ")] == []
