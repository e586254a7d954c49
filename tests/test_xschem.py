"""xschem schematics and symbols, their netlists and the match with the SPICE views"""

import json
import os
import shutil
import subprocess

import pytest

from javelin_bias import netlist, schematic
from javelin_bias import spec as specs
from javelin_bias.checks import xschem

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")


def mirror_cells():
    return netlist.describe(specs.load(None))


def primitive_cells():
    return netlist.describe_primitives(specs.load_primitives(None))


def rom_cells():
    """The three read paths with the mirror that they instantiate."""
    return netlist.describe_rom(specs.ROM_CODES)


def write_cell(folder, name, cells):
    """Write a cell's SPICE view, schematic and symbol into folder, as make views does."""
    symbols = schematic.KitSymbols()
    (folder / f"{name}.spice").write_text(netlist.spice_view(name, cells[name], cells))
    (folder / f"{name}.sch").write_text(schematic.cell_schematic(name, cells[name], cells, symbols, "test"))
    (folder / f"{name}.sym").write_text(schematic.cell_symbol(name, cells[name], "test"))


def netlist_schematic(folder, path, subckt=True, out=None):
    """Netlist one schematic with xschem in batch, as the Makefile does; the return code."""
    out = out or folder / "xschem"
    out.mkdir(exist_ok=True)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(folder))
    tcl = "set top_is_subckt 1; set undo_type memory" if subckt else "set undo_type memory"
    name = os.path.splitext(os.path.basename(path))[0]
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC, "--tcl", tcl, "-o", str(out),
                          "-l", str(out / f"{name}.log"), str(path)], env=environment, capture_output=True,
                         text=True, timeout=60)
    return run.returncode


def match(folder, name):
    scratch = folder / f"netgen_{name}"
    scratch.mkdir(exist_ok=True)
    return xschem.match_cell(name, str(folder / f"{name}.spice"), str(folder / "xschem" / f"{name}.spice"),
                             str(folder / "xschem" / f"{name}.log"), str(scratch))


# Pins of the descriptions
def test_mirror_pins():
    print("checking the pins of the mirror cells")
    cells = mirror_cells()
    assert cells["body_mirror_pmos"]["pins"] == netlist.MIRROR_PINS
    pair = cells["cc_mirror"]["pins"]
    assert pair["VG"] == {"direction": "input", "use": "signal"}
    assert pair["VDD"] == {"direction": "inout", "use": "power"}
    assert pair["OUT"] == {"direction": "output", "use": "signal"}
    assert cells["nwell_island"]["pins"]["VG"] == {"direction": "inout", "use": "signal"}
    assert cells["nwell_island"]["pins"]["VX"] == {"direction": "inout", "use": "signal"}
    assert cells["ptap_ring"]["pins"]["VSS"]["use"] == "ground"
    assert cells["ntap_ring"]["pins"]["WELL"]["use"] == "power"
    assert list(cells["cc_mirror_abut"]["pins"]) == cells["cc_mirror_abut"]["ports"]
    assert cells["cc_mirror_abut"]["pins"]["VG_2"] == pair["VG"]


def test_primitive_pins():
    print("checking the pins of the primitives")
    cells = primitive_cells()
    assert cells["matched_pair"]["pins"]["VSS"] == {"direction": "inout", "use": "ground"}
    assert cells["matched_pair"]["pins"]["GA"]["direction"] == "input"
    assert cells["matched_pair"]["pins"]["S"] == {"direction": "inout", "use": "signal"}
    assert cells["resistor_array"]["pins"]["VSS"]["use"] == "ground"
    assert cells["resistor_array"]["pins"]["N1"]["use"] == "signal"
    assert cells["rom_bit_2x2"]["pins"]["WL0"]["direction"] == "input"
    assert cells["rom_bit_2x2"]["pins"]["VSS"]["use"] == "ground"
    assert cells["rom_bit_0"]["pins"]["BL"] == {"direction": "inout", "use": "signal"}
    assert cells["matched_pair_abut"]["pins"]["VSS"]["use"] == "ground"


# Writer
def test_symbol_pins_in_port_order():
    print("checking the pin order and directions of every symbol")
    directions = {"input": "in", "output": "out", "inout": "inout"}
    for cells in (mirror_cells(), primitive_cells(), rom_cells()):
        for name, cell in cells.items():
            text = schematic.cell_symbol(name, cell, "test")
            assert list(schematic.symbol_pins(cell)) == cell["ports"], name
            for port in cell["ports"]:
                assert f"{{name={port} dir={directions[cell['pins'][port]['direction']]}}}" in text, (name, port)


def test_files_say_they_are_generated():
    cells = primitive_cells()
    symbols = schematic.KitSymbols()
    for text in (schematic.cell_schematic("rom_bit_2x2", cells["rom_bit_2x2"], cells, symbols, "here"),
                 schematic.cell_symbol("rom_bit_2x2", cells["rom_bit_2x2"], "here")):
        lines = text.splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert lines[1] == "* rom_bit_2x2, generated by javelin_bias.schematic from here; do not edit"


def test_device_without_kit_symbol_names_cell_and_device():
    cells = mirror_cells()
    cells["cc_mirror"]["rows"][0]["model"] = "nokit_pmos"
    with pytest.raises(schematic.SchematicError, match=r"cc_mirror: device M1 is a nokit_pmos.*no symbol"):
        schematic.cell_schematic("cc_mirror", cells["cc_mirror"], cells, schematic.KitSymbols(), "test")


def test_symbol_without_pin_names_cell_and_device(tmp_path):
    source = os.path.join(schematic.kit_symbol_folder(), "sg13_lv_pmos.sym")
    with open(source) as handle:
        text = "".join(line for line in handle if "{name=B " not in line)
    (tmp_path / "sg13_lv_pmos.sym").write_text(text)
    cells = mirror_cells()
    with pytest.raises(schematic.SchematicError, match=r"nwell_island: device MB7 needs the pin B"):
        schematic.cell_schematic("nwell_island", cells["nwell_island"], cells, schematic.KitSymbols(str(tmp_path)),
                                 "test")


def test_missing_kit_folder(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(schematic.SchematicError, match="PDK_ROOT"):
        schematic.KitSymbols()


BENCH = """dc bench of cc_mirror
Vdd vdd 0 {vdd}
Vg vg 0 0.5
Xdut body in out vdd vg cc_mirror
Iin in 0 1u
.control
echo "x = $&x"
.endc
.end
"""


def test_bench_with_too_few_nets_names_the_line():
    cells = mirror_cells()
    text = BENCH.replace("Xdut body in out vdd vg cc_mirror", "Xdut body in out vdd cc_mirror")
    with pytest.raises(schematic.SchematicError, match=r"bench.sp, line 4: Xdut connects 4 nets to cc_mirror"):
        schematic.bench_schematic("bench", text, cells, schematic.KitSymbols(), "bench.sp")


def test_bench_line_that_xschem_would_expand():
    cells = mirror_cells()
    text = BENCH.replace('echo "x = $&x"', "print @m.xdut.xm1[gm]")
    with pytest.raises(schematic.SchematicError, match=r"bench.sp, line 7: xschem would expand"):
        schematic.bench_schematic("bench", text, cells, schematic.KitSymbols(), "bench.sp")
    with pytest.raises(schematic.SchematicError, match="line 4: a continued line"):
        schematic.bench_schematic("bench", BENCH.replace("\nXdut", "\n+ 1\nXdut"), cells, schematic.KitSymbols(),
                                  "bench.sp")


def test_main_writes_nothing_when_a_bench_fails(tmp_path):
    description = tmp_path / "cells.json"
    description.write_text(json.dumps({"cells": mirror_cells()}))
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "dc.sp").write_text(BENCH.replace("vg cc_mirror", "cc_mirror"))
    status = schematic.main(["--descriptions", str(description), "--cells", str(tmp_path / "cells"),
                             "--benches", str(benches)])
    assert status == 2
    assert not (tmp_path / "cells").exists()
    assert not (benches / "dc.sch").exists()
    assert schematic.main(["--descriptions", str(description), "--cells", str(tmp_path / "cells"),
                           "--benches", str(tmp_path / "empty")]) == 2


def write_descriptions(folder):
    """Write the mirror's and the read paths' descriptions as make netlists does; their paths."""
    mirror, rom = folder / "cells.json", folder / "rom.json"
    assert netlist.main(["--description", str(mirror), "--cells", str(folder / "views")]) == 0
    assert netlist.main(["--rom", "--description", str(rom), "--cells", str(folder / "views")]) == 0
    return mirror, rom


def test_rom_path_draws_its_mirror_from_the_subcells(tmp_path):
    print("writing the read paths' schematics from the mirror's and the ROM's descriptions")
    mirror, rom = write_descriptions(tmp_path)
    assert "body_mirror_pmos" in json.loads(rom.read_text())["subcells"]
    out = tmp_path / "cells"
    assert schematic.main(["--descriptions", str(mirror), str(rom), "--cells", str(out)]) == 0
    for name in ("rom8x8_checkerboard", "rom8x8_diagonal", "rom8x8_ones"):
        text = (out / f"{name}.sch").read_text()
        assert text.count("C {body_mirror_pmos.sym}") == 1, name
        assert "{name=Xmirror}" in text and "T {replica and mirror}" in text, name
    assert f"from {mirror}; do not edit" in (out / "body_mirror_pmos.sch").read_text()

    # Pin labels of the tall symbol leave from its edges
    cells = rom_cells()
    assert schematic.pin_steps(cells["rom8x8_ones"])[:4] == [(0, -1), (0, 1), (-1, 0), (-1, 0)]
    assert schematic.pin_steps(cells["rom8x8_ones"])[-1] == (1, 0)


def test_rom_path_without_its_mirror_names_both(tmp_path, capsys):
    mirror, rom = write_descriptions(tmp_path)
    out = tmp_path / "cells"
    assert schematic.main(["--descriptions", str(rom), "--cells", str(out)]) == 2
    assert "holds the subcell body_mirror_pmos, which no description given lists" in capsys.readouterr().err
    assert not out.exists()

    description = json.loads(rom.read_text())
    description["subcells"]["body_mirror_pmos"]["rows"][0]["l"] *= 2
    rom.write_text(json.dumps(description))
    assert schematic.main(["--descriptions", str(mirror), str(rom), "--cells", str(out)]) == 2
    assert "holds a subcell body_mirror_pmos that differs from the cell body_mirror_pmos of" \
        in capsys.readouterr().err

    del description["subcells"]
    rom.write_text(json.dumps(description))
    assert schematic.main(["--descriptions", str(rom), "--cells", str(out)]) == 2
    assert "rom8x8_checkerboard: its mirror body_mirror_pmos is not among the described cells" \
        in capsys.readouterr().err
    assert schematic.main(["--descriptions", str(mirror), str(mirror), "--cells", str(out)]) == 2
    assert "body_mirror_pmos is described in both" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_description_named(tmp_path, capsys):
    garbled = tmp_path / "rom.json"
    garbled.write_text('{"cells": {"rom8x8_ones": ')
    assert schematic.main(["--descriptions", str(garbled), "--cells", str(tmp_path / "cells")]) == 2
    assert f"description {garbled} is not JSON" in capsys.readouterr().err
    garbled.write_text('{"subcells": {}}')
    assert schematic.main(["--descriptions", str(garbled), "--cells", str(tmp_path / "cells")]) == 2
    assert f"{garbled} holds no table of cells" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()

    assert xschem.main(["--descriptions", str(garbled), "--benches"]) == 1
    assert f"description {garbled} holds no table of cells" in capsys.readouterr().out
    garbled.write_text("{")
    assert xschem.main(["--descriptions", str(garbled), "--benches"]) == 1
    assert f"description {garbled} is not JSON" in capsys.readouterr().out


# xschem's netlists
def test_cell_netlist_matches_its_view(tmp_path):
    print("netlisting rom_bit_2x2 and resistor_array with xschem and matching them with netgen")
    cells = primitive_cells()
    for name in ("rom_bit_2x2", "resistor_array"):
        write_cell(tmp_path, name, cells)
        assert netlist_schematic(tmp_path, tmp_path / f"{name}.sch") == 0
        assert match(tmp_path, name) == []


def test_match_finds_a_changed_size(tmp_path):
    cells = primitive_cells()
    write_cell(tmp_path, "rom_bit_2x2", cells)
    schematic_path = tmp_path / "rom_bit_2x2.sch"
    text = schematic_path.read_text()
    assert "name=M11 l=0.13u w=0.5u ng=1" in text
    schematic_path.write_text(text.replace("name=M11 l=0.13u w=0.5u ng=1", "name=M11 l=0.13u w=0.5u ng=2"))
    assert netlist_schematic(tmp_path, schematic_path) == 0
    problems = match(tmp_path, "rom_bit_2x2")
    assert any(problem.startswith("property ng") for problem in problems), problems

    schematic_path.write_text(text.replace("name=M11 l=0.13u w=0.5u", "name=M11 l=0.13u w=0.6u"))
    assert netlist_schematic(tmp_path, schematic_path) == 0
    problems = match(tmp_path, "rom_bit_2x2")
    assert any(problem.startswith("property w") for problem in problems), problems


def test_match_finds_a_moved_net_and_a_lost_device(tmp_path):
    cells = primitive_cells()
    write_cell(tmp_path, "rom_bit_2x2", cells)
    schematic_path = tmp_path / "rom_bit_2x2.sch"
    text = schematic_path.read_text()
    lines = text.splitlines()
    drain = next(index for index, line in enumerate(lines) if line.startswith("N ") and "{lab=BL1}" in line)
    lines[drain] = lines[drain].replace("{lab=BL1}", "{lab=BL0}")
    label = next(index for index, line in enumerate(lines) if "lab=BL1}" in line and "lab_pin" in line)
    lines[label] = lines[label].replace("lab=BL1}", "lab=BL0}")
    schematic_path.write_text("\n".join(lines) + "\n")
    assert netlist_schematic(tmp_path, schematic_path) == 0
    problems = match(tmp_path, "rom_bit_2x2")
    assert problems and "do not match" in problems[0], problems

    kept = [line for line in text.splitlines() if "name=M00 " not in line]
    schematic_path.write_text("\n".join(kept) + "\n")
    assert netlist_schematic(tmp_path, schematic_path) == 0
    problems = match(tmp_path, "rom_bit_2x2")
    assert problems and "do not match" in problems[0], problems


def test_match_finds_ports_out_of_order(tmp_path):
    cells = primitive_cells()
    write_cell(tmp_path, "rom_bit_2x2", cells)
    symbol = tmp_path / "rom_bit_2x2.sym"
    lines = symbol.read_text().splitlines()
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    lines[pins[0]], lines[pins[1]] = lines[pins[1]], lines[pins[0]]
    symbol.write_text("\n".join(lines) + "\n")
    assert netlist_schematic(tmp_path, tmp_path / "rom_bit_2x2.sch") == 0
    problems = match(tmp_path, "rom_bit_2x2")
    assert problems == ["ports BL1 BL0 VSS WL0 WL1 in place of BL0 BL1 VSS WL0 WL1"]


def test_match_fails_on_xschem_errors_and_missing_netlists(tmp_path):
    cells = primitive_cells()
    write_cell(tmp_path, "rom_bit_2x2", cells)
    schematic_path = tmp_path / "rom_bit_2x2.sch"
    schematic_path.write_text(schematic_path.read_text() + "C {devices/iopin.sym} -300 400 0 0 {name=p9 lab=BL9}\n")
    assert netlist_schematic(tmp_path, schematic_path) != 0
    problems = match(tmp_path, "rom_bit_2x2")
    assert problems and all(problem.startswith("xschem reported: Error") for problem in problems), problems

    (tmp_path / "xschem" / "rom_bit_2x2.log").write_text("")
    (tmp_path / "xschem" / "rom_bit_2x2.spice").unlink()
    with pytest.raises(xschem.XschemError, match="xschem netlist .* is missing"):
        match(tmp_path, "rom_bit_2x2")
    (tmp_path / "xschem" / "rom_bit_2x2.log").unlink()
    with pytest.raises(xschem.XschemError, match="xschem log .* is missing"):
        match(tmp_path, "rom_bit_2x2")


def test_rom_path_netlist_matches_its_view(tmp_path):
    print("netlisting rom8x8_checkerboard and its mirror with xschem and matching them with netgen")
    cells = rom_cells()
    for name in ("body_mirror_pmos", "rom8x8_checkerboard"):
        write_cell(tmp_path, name, cells)
    schematic_path = tmp_path / "rom8x8_checkerboard.sch"
    assert netlist_schematic(tmp_path, schematic_path) == 0
    drawn = (tmp_path / "xschem" / "rom8x8_checkerboard.spice").read_text()
    assert "Xmirror VDD VSS IREF IN IN OUT body_mirror_pmos" in drawn
    assert ".subckt body_mirror_pmos VDD VSS IREF IN BODY OUT" in drawn
    assert match(tmp_path, "rom8x8_checkerboard") == []

    print("changing a finger count inside the mirror")
    mirror = tmp_path / "body_mirror_pmos.sch"
    text = mirror.read_text()
    assert "name=M1 l=5.4u w=468u ng=78" in text
    mirror.write_text(text.replace("name=M1 l=5.4u w=468u ng=78", "name=M1 l=5.4u w=468u ng=77"))
    assert netlist_schematic(tmp_path, schematic_path) == 0
    problems = match(tmp_path, "rom8x8_checkerboard")
    assert any(problem.startswith("property ng") for problem in problems), problems

    # xschem exits 0 without the mirror's schematic and writes its subcircuit empty
    print("netlisting without the mirror's schematic")
    mirror.unlink()
    assert netlist_schematic(tmp_path, schematic_path) == 0
    problems = match(tmp_path, "rom8x8_checkerboard")
    assert problems and "unable to open file" in problems[0] and "body_mirror_pmos.sch" in problems[0], problems
    (tmp_path / "xschem" / "rom8x8_checkerboard.log").write_text("")
    assert match(tmp_path, "rom8x8_checkerboard")[0] == \
        "xschem wrote the subcircuit body_mirror_pmos with no element"


def test_empty_subcircuits_found():
    text = ("** sch_path: x.sch\n.subckt top A B\nXmirror A B\n+ mirror\n.ends\n* expanding symbol\n"
            ".subckt mirror A B\n\n.ends\n.subckt other A\nXM1 A A A A sg13_lv_nmos\n.ends\n")
    assert xschem.empty_subckts(text) == ["mirror"]
    assert xschem.empty_subckts("") == []


def test_rom_bench_matches_its_deck(tmp_path):
    print("netlisting the read bench of rom8x8_ones with xschem and running it against its deck")
    cells = rom_cells()
    for name in ("body_mirror_pmos", "rom8x8_ones"):
        write_cell(tmp_path, name, cells)
    deck = os.path.join(ROOT, "benches", "rom", "read_ones.sp")
    with open(deck) as handle:
        text = schematic.bench_schematic("read_ones", handle.read(), cells, schematic.KitSymbols(), deck)
    assert "N -120 -160 -140 -160 {lab=iref}" in text
    (tmp_path / "read_ones.sch").write_text(text)
    assert netlist_schematic(tmp_path, tmp_path / "read_ones.sch", subckt=False) == 0
    drawn = tmp_path / "xschem" / "read_ones.spice"
    assert ".nodeset v(xdut.xmirror.vg)=" in drawn.read_text()
    committed, netlisted = xschem.bench_runs(deck, str(drawn), cells, str(tmp_path), str(tmp_path / "runs"))
    problems, worst = xschem.compare(committed, netlisted)
    print(f"{len(committed)} figures, largest difference {worst[1]:.2g} % ({worst[0]})")
    assert problems == [] and committed["bits"] == 128 and committed["errors"] == 0


def test_check_fails_on_a_missing_bench_netlist(tmp_path, capsys):
    description = tmp_path / "rom.json"
    description.write_text(json.dumps({"cells": {}}))
    benches = tmp_path / "rom"
    benches.mkdir()
    shutil.copy(os.path.join(ROOT, "benches", "rom", "read_ones.sp"), benches)
    status = xschem.main(["--descriptions", str(description), "--xschem", str(tmp_path / "xschem"),
                          "--benches", str(benches)])
    assert status == 1
    assert "read_ones.log is missing" in capsys.readouterr().out


def test_bench_code_block_survives_xschem(tmp_path):
    print("netlisting a bench schematic whose code block holds quotes, braces and $&")
    cells = mirror_cells()
    write_cell(tmp_path, "cc_mirror", cells)
    text = schematic.bench_schematic("bench", BENCH, cells, schematic.KitSymbols(), "bench.sp")
    (tmp_path / "bench.sch").write_text(text)
    assert netlist_schematic(tmp_path, tmp_path / "bench.sch", subckt=False) == 0
    drawn = (tmp_path / "xschem" / "bench.spice").read_text()
    assert "Vdd vdd 0 {vdd}" in drawn
    assert "Xdut body in out vdd vg cc_mirror" in drawn
    assert '.control\necho "x = $&x"\n.endc' in drawn
    assert ".subckt cc_mirror BODY IN OUT VDD VG" in drawn


# Judging
def test_netgen_report_judged():
    assert xschem.judge_netgen("Final result: Circuits match uniquely.\n") == []
    assert xschem.judge_netgen("") == ["netgen printed no final result"]
    assert xschem.judge_netgen("Final result: Netlists do not match.\n") == ["Final result: Netlists do not match."]
    report = ("sg13_lv_nmos:M11 vs. sg13_lv_nmos:M11:\n ng circuit1: 1   circuit2: 2   (delta=66.7%, cutoff=0%)\n"
              "Final result: Circuits match uniquely.\nProperty errors were found.\n")
    assert xschem.judge_netgen(report) == ["property ng circuit1: 1   circuit2: 2   (delta=66.7%, cutoff=0%)"]
    assert xschem.judge_netgen("Final result: Circuits match uniquely.\nThe following cells had property errors:\n") \
        == ["netgen found property errors"]


def test_figures_compared_at_the_tolerance():
    inside = 1.2 * (1 + 0.99 * xschem.TOLERANCE_PCT / 100)
    outside = 1.2 * (1 + 1.01 * xschem.TOLERANCE_PCT / 100)
    problems, worst = xschem.compare({"a": 1.2}, {"a": inside})
    assert problems == [] and worst[0] == "a"
    problems, worst = xschem.compare({"a": 1.2}, {"a": outside})
    assert len(problems) == 1 and problems[0].startswith("a = ")
    problems, worst = xschem.compare({"a": outside}, {"a": 1.2})
    assert len(problems) == 1


def test_largest_difference_picked_in_both_orders():
    committed = {"a": 1.0, "b": 2.0}
    _, worst = xschem.compare(committed, {"a": 1.00001, "b": 2.00008})
    assert worst[0] == "b"
    _, worst = xschem.compare(committed, {"a": 1.00008, "b": 2.00001})
    assert worst[0] == "a"
    _, worst = xschem.compare({"a": 0.0}, {"a": 0.0})
    assert worst == ("a", 0.0)


def test_missing_and_garbled_figures():
    problems, _ = xschem.compare({"a": 1.0, "b": 2.0}, {"a": 1.0})
    assert problems == ["b is missing from the xschem bench"]
    problems, _ = xschem.compare({"a": 1.0}, {"a": 1.0, "c": 3.0})
    assert problems == ["c is printed by the xschem bench only"]
    problems, _ = xschem.compare({}, {})
    assert problems == ["the committed bench printed no figure"]
    assert xschem.figures("x = 1.5\nnoise line\ny = -2e-3\n", "run") == {"x": 1.5, "y": -0.002}
    with pytest.raises(xschem.XschemError, match="x = oops, which is not a number"):
        xschem.figures("x = oops\n", "run")
    with pytest.raises(xschem.XschemError, match="x = nan"):
        xschem.figures("x = nan\n", "run")


def test_check_fails_on_a_missing_netlist(tmp_path, capsys):
    cells = primitive_cells()
    description = tmp_path / "primitives.json"
    description.write_text(json.dumps({"cells": {"rom_bit_2x2": cells["rom_bit_2x2"]}}))
    write_cell(tmp_path, "rom_bit_2x2", cells)
    (tmp_path / "xschem").mkdir()
    status = xschem.main(["--descriptions", str(description), "--cells", str(tmp_path),
                          "--xschem", str(tmp_path / "xschem"), "--benches"])
    assert status == 1
    assert "xschem log" in capsys.readouterr().out


def test_committed_schematics_name_their_generator():
    for folder in ("cells", "benches", os.path.join("benches", "hv"), os.path.join("benches", "rom")):
        names = sorted(name for name in os.listdir(os.path.join(ROOT, folder)) if name.endswith((".sch", ".sym")))
        assert names, folder
        for name in names:
            with open(os.path.join(ROOT, folder, name)) as handle:
                head = [handle.readline(), handle.readline()]
            assert "generated by javelin_bias.schematic" in head[1], (folder, name)
    assert shutil.which("xschem") and shutil.which("netgen")
