"""Cell descriptions and SPICE views"""

import json
import os
import re

import pytest

from javelin_bias import benches, ekv, floorplan, netlist
from javelin_bias.spec import MirrorSpec, SpecError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def centroid(lines, name):
    places = [(row, column) for row, line in enumerate(lines) for column, finger in enumerate(line)
              if finger[0] == name]
    return (sum(place[0] for place in places) / len(places), sum(place[1] for place in places) / len(places))


def breaks(fingers):
    return sum(1 for left, right in zip(fingers, fingers[1:]) if left[2] != right[1])


@pytest.mark.parametrize("k, j, m, n", [(10, 1, 4, 4), (4, 1, 4, 3), (10, 2, 3, 2), (6, 1, 8, 4)])
def test_rows_share_centroids_without_breaks(k, j, m, n):
    print(f"rows at k={k} j={j} m={m} n={n}")
    rows = floorplan.mirror_rows(MirrorSpec(k=k, j=j, m=m, n=n))
    for row in rows.values():
        lines = row["lines"]
        assert len({len(line) for line in lines}) == 1
        centres = {name: centroid(lines, name) for name in row["devices"]}
        for axis in (0, 1):
            values = [centre[axis] for centre in centres.values()]
            assert max(values) - min(values) < 1e-9, (row["name"], centres)
        for name, device in row["devices"].items():
            assert sum(1 for line in lines for finger in line if finger[0] == name) == device["units"]
    for line in rows["pair"]["lines"]:
        assert breaks(line) == 0


def long_row(name, count, length, width):
    devices = {"A": {"s": "S", "d": "DA", "units": count // 2}, "B": {"s": "S", "d": "DB", "units": count // 2}}
    row = {"name": name, "w": width, "l": length, "devices": devices, "well": "W",
           "order": floorplan.symmetric_order({"A": count // 2, "B": count // 2})}
    row["tracks"] = floorplan.track_nets(row)
    return row


def test_fold_splits_into_equal_lines():
    devices = {"A": {"s": "S", "d": "DA"}, "B": {"s": "S", "d": "DB"}}
    lines = floorplan.fold(["A", "B", "B", "A"] * 6, devices, 4)
    assert [len(line) for line in lines] == [6, 6, 6, 6]


@pytest.mark.parametrize("swap", [False, True])
def test_plan_picks_the_fewest_lines_near_the_smallest_block(swap):
    rows = [long_row("wide", 40, 4.0, 10.0), long_row("narrow", 8, 1.0, 2.0)]
    if swap:
        rows.reverse()
    floorplan.plan_lines(rows)
    chosen = tuple(len(row["lines"]) for row in rows)

    def area(counts):
        sizes = [floorplan.island_size(row, count) for row, count in zip(rows, counts)]
        return max(size[0] for size in sizes) * sum(size[1] for size in sizes)

    options = [(a, b) for a in range(1, 41) for b in range(1, 41)
               if len(rows[0]["order"]) % a == 0 and len(rows[1]["order"]) % b == 0
               and floorplan.reaches_ring(floorplan.island_size(rows[0], a))
               and floorplan.reaches_ring(floorplan.island_size(rows[1], b))]
    least = min(options, key=area)
    near = [option for option in options if area(option) <= floorplan.AREA_SLACK * area(least)]
    print(f"chosen {chosen}, area {area(chosen):.1f} um2; least {least}, area {area(least):.1f} um2")
    assert chosen == min(near, key=lambda option: (sum(option), area(option)))
    assert sum(chosen) < sum(least) and area(chosen) <= floorplan.AREA_SLACK * area(least)


def test_plan_keeps_the_smallest_block_past_the_slack(monkeypatch):
    # With no slack the fold of least area is kept, although it has more lines
    rows = [long_row("wide", 40, 4.0, 10.0), long_row("narrow", 8, 1.0, 2.0)]
    floorplan.plan_lines(rows)
    slack = tuple(len(row["lines"]) for row in rows)
    monkeypatch.setattr(floorplan, "AREA_SLACK", 1.0)
    floorplan.plan_lines(rows)
    chosen = tuple(len(row["lines"]) for row in rows)
    areas = {counts: max(floorplan.island_size(row, count)[0] for row, count in zip(rows, counts))
             * sum(floorplan.island_size(row, count)[1] for row, count in zip(rows, counts))
             for counts in (slack, chosen)}
    print(f"chosen {chosen} without slack, {slack} with it; areas {areas}")
    assert sum(chosen) > sum(slack) and areas[chosen] < areas[slack]


def test_device_count_holds_every_finger_and_two_dummies_a_line():
    spec = MirrorSpec()
    rows = floorplan.mirror_rows(spec)
    lines = sum(len(row["lines"]) for row in rows.values())
    units = sum(ekv.units(spec).values())
    print(f"{units} units on {lines} lines")
    assert floorplan.device_count(spec) == units + 2 * lines
    view = netlist.spice_view(spec.cell, netlist.describe(spec)[spec.cell], netlist.describe(spec))
    fingers = sum(int(part[3:]) for part in view.split() if part.startswith("ng="))
    assert floorplan.device_count(spec) == fingers


def test_orient_puts_shared_nets_side_by_side():
    devices = {"A": {"s": "S", "d": "DA"}, "B": {"s": "S", "d": "DB"}}
    fingers = floorplan.orient(["A", "B", "B", "A"], devices)
    assert [finger[1:] for finger in fingers] == [("DA", "S"), ("S", "DB"), ("DB", "S"), ("S", "DA")]
    fingers = floorplan.orient(["B", "A", "A", "B"], devices)
    assert breaks(fingers) == 0


def test_odd_units_are_refused_in_a_row():
    with pytest.raises(ValueError):
        floorplan.symmetric_order({"A": 3, "B": 4})
    with pytest.raises(ValueError):
        floorplan.pair_order(3)


def test_spice_view_repeats_no_own_subcircuit_and_names_its_generator():
    cells = netlist.describe(MirrorSpec())
    for name, cell in cells.items():
        text = netlist.spice_view(name, cell, cells)
        print(f"checking the view of {name}")
        assert text.splitlines()[0].startswith(f"* {name}, generated by javelin_bias.netlist")
        for line in text.splitlines():
            if line.startswith("X"):
                assert re.search(r" sg13_(lv|hv)_(n|p)mos ", line), line


def test_block_view_holds_every_device_and_dummy():
    spec = MirrorSpec()
    cells = netlist.describe(spec)
    text = netlist.spice_view(spec.cell, cells[spec.cell], cells)
    assert ".subckt body_mirror_pmos VDD VSS IREF IN BODY OUT" in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    names = [line.split()[0] for line in lines]
    for device in ("XM1", "XM2", "XMB1", "XMB2", "XMB3", "XMB4", "XMB5", "XMB6", "XMB7"):
        assert device in names
    drawn = sum(2 * len(row["lines"]) for row in cells[spec.cell]["rows"])
    print(f"{drawn} end dummies in {len(cells[spec.cell]['rows'])} rows")
    assert drawn > 8
    assert sum(1 for name in names if name.startswith("XD")) == drawn
    m2 = next(line for line in lines if line.startswith("XM2 "))
    assert m2.split()[1:5] == ["OUT", "VG", "VDD", "BODY"]


def test_bad_spec_writes_nothing(tmp_path, capsys):
    out = tmp_path / "build"
    code = netlist.main(["--spec", os.path.join(CASES, "spec_garbled_value.toml"),
                         "--cells", str(out / "cells"), "--description", str(out / "spec" / "cells.json")])
    assert code == 2
    assert "m: garbled value" in capsys.readouterr().err
    assert not out.exists()


def test_description_round_trip(tmp_path):
    out = tmp_path / "build"
    assert netlist.main(["--cells", str(out / "cells"), "--description", str(out / "cells.json")]) == 0
    data = json.loads((out / "cells.json").read_text())
    assert set(data["cells"]) >= {"body_mirror_pmos", "cc_mirror", "cc_mirror_abut", "nwell_island",
                                  "nwell_island_abut", "ptap_ring", "ntap_ring"}
    views = [name + suffix for name in data["cells"] for suffix in (".cdl", ".spice")]
    assert sorted(os.listdir(out / "cells")) == sorted(views)


@pytest.mark.parametrize("sizes", [{}, {"unit_w_um": 7.5, "unit_l_um": 1.5, "j": 2, "k": 20, "m": 6, "n": 3},
                                   {"unit_w_um": 10.0, "unit_l_um": 0.5, "j": 4, "k": 40, "m": 8, "n": 8}])
def test_every_island_lies_within_latch_up_reach_of_its_ring(sizes):
    rows = floorplan.mirror_rows(MirrorSpec(**sizes))
    for name in floorplan.STACK:
        size = floorplan.island_size(rows[name], len(rows[name]["lines"]))
        print(f"{sizes or 'default'}: {name} in {len(rows[name]['lines'])} lines, {size[0]:.1f} by {size[1]:.1f} um")
        assert min(size) / 2 <= 19.0


def test_reach_just_met_and_just_missed():
    assert floorplan.reaches_ring((100.0, 38.0))
    assert not floorplan.reaches_ring((100.0, 38.01))
    assert not floorplan.reaches_ring((38.01, 100.0))


@pytest.mark.parametrize("field, length", [("unit_w_um", "unit_l_um"), ("sink_w_um", "sink_l_um")])
def test_row_too_large_for_any_fold_is_refused(field, length):
    # The model range refuses a 40 um by 12 um unit in the spec
    with pytest.raises(SpecError) as caught:
        floorplan.mirror_rows(MirrorSpec(**{field: 40.0, length: 12.0}))
    print(f"refused: {caught.value}")
    assert caught.value.field == field

    # Drawn anyway, even one finger per line leaves its middle out of reach
    with pytest.raises(floorplan.FoldError) as folded:
        floorplan.plan_lines([long_row("large", 4, 12.0, 40.0)])
    print(f"refused: {folded.value}")
    assert folded.value.row == "large"


@pytest.mark.parametrize("generator_device", ["sg13_lv_pmos", "sg13_hv_pmos"])
def test_hv_form_comes_from_the_same_code(tmp_path, generator_device):
    print(f"hv form with MB5 and MB6 on {generator_device}")
    spec = MirrorSpec(cell="body_mirror_pmos_hv", device="sg13_hv_pmos", generator_device=generator_device,
                      unit_l_um=1.0)
    cells = netlist.describe(spec)
    assert set(cells) == {"body_mirror_pmos_hv", "cc_mirror_hv", "cc_mirror_hv_abut", "nwell_island_hv",
                          "nwell_island_hv_abut", "ptap_ring_hv", "ntap_ring_hv"}
    rows = {row["name"]: row for row in cells["body_mirror_pmos_hv"]["rows"]}
    assert (rows["pair"]["model"], rows["pair"]["pcell"]) == ("sg13_hv_pmos", "pmosHV")
    assert (rows["replica"]["model"], rows["replica"]["pcell"]) == ("sg13_hv_pmos", "pmosHV")
    assert rows["generator"]["model"] == generator_device
    assert rows["sinks"]["model"] == "sg13_lv_nmos"
    view = netlist.spice_view("body_mirror_pmos_hv", cells["body_mirror_pmos_hv"], cells)
    models = {line.split()[0]: line.split()[5] for line in view.splitlines() if line.startswith("XM")}
    assert models["XM1"] == models["XM2"] == models["XMB7"] == "sg13_hv_pmos"
    assert models["XMB5"] == models["XMB6"] == generator_device


def test_lv_form_keeps_its_cell_names():
    assert set(netlist.describe(MirrorSpec())) == {"body_mirror_pmos", "cc_mirror", "cc_mirror_abut", "nwell_island",
                                                   "nwell_island_abut", "ptap_ring", "ntap_ring"}


def test_spec_whose_generator_the_model_cannot_size_writes_nothing(tmp_path, capsys):
    # m = 40 and n = 100 parse and validate, but no sink sizing of up to 64 units meets the VDS of MB6
    path = os.path.join(CASES, "spec_unsized_generator.toml")
    MirrorSpec.from_toml(path)
    out = tmp_path / "build"
    code = netlist.main(["--spec", path, "--cells", str(out / "cells"), "--description", str(out / "cells.json")])
    assert code == 2
    message = capsys.readouterr().err
    print(message)
    assert message.startswith("spec error: n: no sink sizing")
    assert benches.main(["--spec", path, "--out", str(out / "benches")]) == 2
    assert capsys.readouterr().err.startswith("spec error: n: no sink sizing")
    assert not out.exists()


def test_description_read_back_with_its_subcells(tmp_path):
    path = tmp_path / "rom.json"
    assert netlist.main(["--rom", "--cells", str(tmp_path / "cells"), "--description", str(path)]) == 0
    cells, subcells = netlist.read_description(str(path))
    print("cells", sorted(cells), "subcells", sorted(subcells))
    assert sorted(subcells) == ["body_mirror_pmos"] and all(cell["kind"] == "rom_path" for cell in cells.values())


@pytest.mark.parametrize("text, message", [
    (None, "is missing; run make views"),
    ('{"cells": ', "is not JSON"),
    ('{"subcells": {}}', "holds no table of cells"),
    ('{"cells": []}', "holds no table of cells"),
    ('{"cells": {"a": {}}, "subcells": []}', "holds subcells that are not a table of cells"),
])
def test_garbled_description_names_itself(tmp_path, text, message):
    path = tmp_path / "cells.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KeyError, match=f"description {path} {message}"):
        netlist.read_description(str(path), KeyError)
