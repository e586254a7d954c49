"""Reference bench of the ROM read path"""

import os
import re
import statistics
import subprocess

import pytest

from javelin_bias import netlist, rom, simulation
from javelin_bias import spec as specs
from javelin_bias.spec import RomSpec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(ROOT, "benches", "rom", "ref.sp")
VIEW = os.path.join(ROOT, "cells", "rom8x8_ones.spice")
TOY = os.path.join(CASES, "rom_ref_toy.spice")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NAMES = ("ratio_min", "ratio_max", "ref_min_ua", "ref_max_ua", "tile_ua")
ROWS = COLUMNS = 8


def bench_lines():
    with open(BENCH) as handle:
        return handle.read().splitlines()


def simulate(folder, deck, what):
    """One batch run of deck in folder with the kit's .spiceinit; the finished process."""
    folder.mkdir()
    simulation.write_spiceinit(str(folder))
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    print(f"running {what}")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PDK="ihp-sg13g2"))


def figures(output):
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, output.splitlines()) if match}


# Toy cell of ideal sources
def toy_deck(tmp_path, references, tiles, drop=(), include=True):
    """The committed bench on the toy cell, with currents in uA; lines of the toy matching drop are removed."""
    with open(TOY) as handle:
        text = handle.read()
    for pattern in drop:
        text, count = re.subn(pattern + r".*\n", "", text, flags=re.M)
        assert count, f"{pattern} removes nothing from the toy"
    (tmp_path / "toy.spice").write_text(text)
    parameters = [".param vdd=0.9"]
    parameters += [f".param ref{column}={value:.9g}u" for column, value in enumerate(references)]
    parameters += [f".param tile{row}{column}={tiles[row][column]:.9g}u"
                   for row in range(ROWS) for column in range(COLUMNS)]
    lines = bench_lines()
    cell = [f".include {tmp_path / 'toy.spice'}"] if include else []
    return [lines[0]] + parameters + cell + lines[1:]


def even(current):
    return [[current] * COLUMNS for _ in range(ROWS)]


def spread(first, step):
    return [first + step * column for column in range(COLUMNS)]


def with_ends(least, greatest):
    return [least] + [5.0] * (COLUMNS - 2) + [greatest]


TOY_CASES = {
    "equal": ([5.0] * COLUMNS, even(10.0)),
    "least on 0, greatest on 7": (spread(4.0, 0.2), even(10.0)),
    "greatest on 0, least on 7": (spread(4.0, 0.2)[::-1], even(10.0)),
    "least on 3, greatest on 5": ([5.0, 5.1, 4.9, 4.2, 5.0, 5.8, 5.3, 4.6], even(10.0)),
    "uneven tiles": ([5.0] * COLUMNS, [[4.0 + row + column for column in range(COLUMNS)] for row in range(ROWS)]),
    "just under 0.35": (with_ends(3.4987, 5.0), even(10.0)),
    "just over 0.65": (with_ends(5.0, 6.5013), even(10.0)),
}


@pytest.mark.parametrize("case", list(TOY_CASES))
def test_ratios_of_the_toy(tmp_path, case):
    references, tiles = TOY_CASES[case]
    tile = statistics.mean(value for row in tiles for value in row)
    expected = {"ratio_min": min(references) / tile, "ratio_max": max(references) / tile,
                "ref_min_ua": min(references), "ref_max_ua": max(references), "tile_ua": tile}
    result = simulate(tmp_path / "run", toy_deck(tmp_path, references, tiles), f"the ref bench on the toy, {case}")
    assert result.returncode == 0, result.stderr[-2000:]
    found = figures(result.stdout)
    print("expected", {name: round(value, 6) for name, value in expected.items()})
    print("bench   ", {name: found.get(name) for name in NAMES})
    assert "no ratio" not in result.stdout
    for name in ("ratio_min", "ratio_max"):
        assert found[name] == pytest.approx(expected[name], abs=1e-6)
    for name in ("ref_min_ua", "ref_max_ua", "tile_ua"):
        assert found[name] == pytest.approx(expected[name], rel=1e-5)


@pytest.mark.parametrize("drop, missing", [
    ((r"^Gtile\d7 ",), 1),
    ((r"^Isource0 ",), 1),
    ((r"^Gtile\d2 ", r"^Isource5 "), 2),
], ids=["no tiles on BL7", "no reference on BL0", "both on two bit lines"])
def test_bit_line_without_reference_or_tiles_prints_no_ratio(tmp_path, drop, missing):
    deck = toy_deck(tmp_path, [5.0] * COLUMNS, even(10.0), drop=drop)
    result = simulate(tmp_path / "run", deck, f"the ref bench on the toy without {', '.join(drop)}")
    assert result.returncode == 0, result.stderr[-2000:]
    found = figures(result.stdout)
    notes = [line for line in result.stdout.splitlines() if line.startswith("no ratio:")]
    print(notes, {name: found.get(name) for name in NAMES})
    assert not set(NAMES) & set(found)
    assert notes == [f"no ratio: {missing} bit lines have no reference or no tile current"]


@pytest.mark.parametrize("reference_ua, printed", [(0.0009, False), (0.0011, True)])
def test_reference_just_under_and_over_the_floor(tmp_path, reference_ua, printed):
    references = [reference_ua] + [5.0] * (COLUMNS - 1)
    result = simulate(tmp_path / "run", toy_deck(tmp_path, references, even(10.0)),
                      f"the ref bench on the toy, a reference of {reference_ua * 1000:g} nA on BL0")
    assert result.returncode == 0, result.stderr[-2000:]
    found = figures(result.stdout)
    print({name: found.get(name) for name in NAMES})
    assert ("ratio_min" in found) is printed
    if printed:
        assert found["ratio_min"] == pytest.approx(reference_ua / 10.0, rel=1e-4)
    else:
        assert "no ratio: 1 bit lines have no reference or no tile current" in result.stdout


def test_deck_that_cannot_run_prints_no_ratio(tmp_path):
    deck = toy_deck(tmp_path, [5.0] * COLUMNS, even(10.0), include=False)
    result = simulate(tmp_path / "run", deck, "the ref bench without its cell")
    output = result.stdout + result.stderr
    print(f"ngspice exited with {result.returncode}")
    assert result.returncode == 1
    assert "unknown subckt" in output
    assert not set(NAMES) & set(figures(result.stdout)) and "no ratio" not in output


# Schematic with probes in series with every drain on the bit lines
def probed_view():
    """The committed view with a 0 V probe between each bit-line source or tile and its bit line."""
    with open(VIEW) as handle:
        text = handle.read()
    text, sources = re.subn(r"^XMS(\d+) (BL\d+) (.*)$", r"XMS\1 PS\1 \3\nVPS\1 PS\1 \2 0", text, flags=re.M)
    text, tiles = re.subn(r"^XM(\d)(\d) (BL\d+) (WL\d+ .*)$", r"XM\1\2 PT\1\2 \4\nVPT\1\2 \3 PT\1\2 0", text,
                          flags=re.M)
    assert (sources, tiles) == (COLUMNS, ROWS * COLUMNS), "the view does not hold 8 sources and 64 tiles"
    return text


def probe_deck(tmp_path, kit):
    """Both operating points on the probed view, every word line on one source."""
    text = probed_view()
    (tmp_path / "probed.spice").write_text(text)
    lines = bench_lines()
    ports = re.search(r"^\.subckt rom8x8_ones (.*)$", text, flags=re.M).group(1).split()
    nets = {"VDD": "vdd", "VSS": "0", "IREF": "iref"}
    instance = "Xdut " + " ".join(nets.get(port, "wl" if port.startswith("WL") else port.lower()) for port in ports)
    probes = " ".join([f"i(v.xdut.vps{column})" for column in range(COLUMNS)]
                      + [f"i(v.xdut.vpt{row}{column})" for row in range(ROWS) for column in range(COLUMNS)])
    deck = ["probed rom8x8_ones", f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=0.9",
            f".include {tmp_path / 'probed.spice'}"]
    deck += [line for line in lines if re.match(r"(Vdd|Iref) ", line)]
    deck += [instance + " rom8x8_ones", "Vwl wl 0 0"]
    deck += [f"Vbl{column} xdut.bl{column} 0 0.45" for column in range(COLUMNS)]
    deck += [".control", simulation.ONE_THREAD, "op", 'echo "word lines low"', f"print {probes}",
             "alter vwl 0.9", "op", 'echo "word lines high"', f"print {probes}", ".endc", ".end"]
    return deck


def probe_currents(output):
    """Probe currents in A of each operating point."""
    points = {}
    for name, part in zip(("low", "high"), output.split("word lines ")[1:]):
        assert part.startswith(name)
        points[name] = {match.group(1): float(match.group(2))
                        for match in (re.match(r"^i\(v\.xdut\.(vp\w+)\) = (\S+)$", line) for line in part.splitlines())
                        if match}
    return points


def test_probed_schematic_agrees_with_the_bench(tmp_path):
    kit = simulation.kit_folder("models/cornerMOSlv.lib")
    result = simulate(tmp_path / "probes", probe_deck(tmp_path, kit), "the probed rom8x8_ones at tt, 27 C, 0.9 V")
    assert result.returncode == 0, result.stderr[-2000:]
    points = probe_currents(result.stdout)
    references = [points["low"][f"vps{column}"] for column in range(COLUMNS)]
    tiles = [points["high"][f"vpt{row}{column}"] for row in range(ROWS) for column in range(COLUMNS)]
    tile = statistics.mean(tiles)
    probed = {"ratio_min": min(references) / tile, "ratio_max": max(references) / tile,
              "ref_min_ua": min(references) * 1e6, "ref_max_ua": max(references) * 1e6, "tile_ua": tile * 1e6}

    # Run the committed bench on the unmodified view
    lines = bench_lines()
    deck = [lines[0], f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=0.9",
            f".include {VIEW}"] + lines[1:]
    result = simulate(tmp_path / "bench", deck, "the ref bench on rom8x8_ones at tt, 27 C, 0.9 V")
    assert result.returncode == 0, result.stderr[-2000:]
    found = figures(result.stdout)

    print("probes", {name: round(value, 6) for name, value in probed.items()})
    print("bench ", {name: found.get(name) for name in NAMES})
    for name in ("ratio_min", "ratio_max"):
        assert found[name] == pytest.approx(probed[name], rel=0.02)


# Generator
def generated():
    cells = netlist.describe_rom(specs.ROM_CODES)
    guessed = {node: 0.5 for node in rom.guessed_nodes(cells["rom8x8_ones"])}
    return rom.ref_bench(RomSpec.ones(), cells, guessed)


@pytest.mark.parametrize("source", ["generated", "committed"])
def test_control_compares_with_words(source):
    text = generated() if source == "generated" else "\n".join(bench_lines()) + "\n"
    head, control = text.split("\n.control\n")
    conditions = [line.strip()[3:] for line in control.splitlines() if line.strip().startswith("if ")]
    print(f"{source}: {len(conditions)} conditions, {head.count('<')} < in the element lines")
    assert any(line.startswith("Bwl") and "<" in line for line in head.splitlines())
    assert "<" not in control and ">" not in control
    comparison = r"\S+ (gt|lt|le|ge|eq|ne) \S+"
    assert conditions and all(re.fullmatch(rf"{comparison}( (and|or) {comparison})*", condition)
                              for condition in conditions)


@pytest.mark.parametrize("code", [RomSpec.checkerboard(), RomSpec.diagonal(),
                                  RomSpec(cell="rom8x8_ones", code=("11111111",) * 7 + ("11111110",))],
                         ids=["checkerboard", "diagonal", "one 0 bit"])
def test_code_with_a_zero_bit_is_refused(code):
    cells = netlist.describe_rom(specs.ROM_CODES)
    with pytest.raises(rom.BenchError) as error:
        rom.ref_bench(code, cells, {})
    print(error.value)
    assert error.value.field == "code" and str(error.value).startswith("code: ")
