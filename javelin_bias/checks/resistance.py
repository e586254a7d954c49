"""Resistance of the extracted resistor array"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys

from javelin_bias import kit as facts
from javelin_bias import simulation
from javelin_bias import spec as specs
from javelin_bias.checks import spice

GENERATOR = "javelin_bias.checks.resistance"

# Largest relative deviation of a measured figure from sheet resistance times squares
TOLERANCE = 0.10

# Test current in A, which puts about 50 mV across a unit and 0.2 V across the array
TEST_CURRENT_A = 10e-6

# Time-out of the deck, which runs in well under a second
DECK_TIMEOUT_S = 120


class ResistanceError(specs.FieldError):
    """A resistance check that cannot run or fails, with the file or figure that stopped it."""


# Expected figures

def expected_figures(cell, sheet_ohm=facts.RPPD["sheet_ohm"]):
    """Sheet resistance times squares of one unit and of the whole array.

    A unit of b bends has b + 1 stripes of the PCell's l, and the bend
    corners are left out of the squares.
    """
    if cell.get("kind") != "resistors":
        raise ResistanceError("description", f"the cell is of kind '{cell.get('kind')}', not resistors")
    if cell["join"] != "series":
        raise ResistanceError("description", f"the unit figure is measured between the ends of the first unit, "
                                             f"which needs join series, not {cell['join']}")
    squares = (int(cell["bends"]) + 1) * cell["l"] / cell["w"]
    unit = sheet_ohm * squares
    return {"unit": unit, "array": unit * len(cell["units"])}


def load_cell(path, name):
    """The description of one cell from a description file."""
    if not os.path.isfile(path):
        raise ResistanceError(path, "the description does not exist; run make netlists")
    try:
        with open(path) as handle:
            cells = json.load(handle)["cells"]
        return cells[name]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResistanceError(path, f"holds no description of {name} ({error})") from None


# Extracted netlist

def read_netlist(path, name, nets):
    """Ports of one subcircuit in an extracted netlist, after checking its statements.

    Only the statements that Magic writes are read: .subckt, .ends, and R, C
    and X elements. Every net in nets must be a port that some element uses.
    """
    if not os.path.isfile(path):
        raise ResistanceError(path, "the extracted netlist does not exist; run signoff extract")
    with open(path, errors="replace") as handle:
        text = handle.read()
    try:
        lines = spice.statements(text)
    except ValueError as error:
        raise ResistanceError(f"{path}, line {error.args[0]}", "a continuation line comes first") from None
    if not lines:
        raise ResistanceError(path, "the extracted netlist is empty")
    ports = None
    used = set()
    ended = False
    for number, line in lines:
        where = f"{path}, line {number}"
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2 or ports is not None:
                raise ResistanceError(where, f"garbled or second .subckt: {line[:60]!r}")
            if fields[1] != name:
                raise ResistanceError(where, f"the subcircuit is {fields[1]}, not {name}")
            ports = fields[2:]
        elif keyword == ".ends":
            if ports is None or ended:
                raise ResistanceError(where, ".ends without its .subckt")
            ended = True
        elif keyword[0] in "rc":
            if ports is None or ended or len(fields) != 4 or spice.value(fields[3]) is None:
                raise ResistanceError(where, f"garbled element: {line[:60]!r}")
            used.update(fields[1:3])
        elif keyword[0] == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            if ports is None or ended or len(nodes) < 3:
                raise ResistanceError(where, f"garbled instance: {line[:60]!r}")
            used.update(nodes[:-1])
        else:
            raise ResistanceError(where, f"unread statement: {line[:60]!r}")
    if ports is None or not ended:
        raise ResistanceError(path, f"holds no complete .subckt {name}")
    missing = [net for net in nets if net not in ports or net not in used]
    if missing:
        raise ResistanceError(path, f"{name} has no connected net {', '.join(missing)}")
    return ports


# Deck

def kit_folder():
    return simulation.kit_folder("models/cornerRES.lib", ".spiceinit", error=ResistanceError)


def copy_line(label, name, ports, ends, driven, ground):
    """An instance of the array with one end driven, the other end and the substrate net grounded."""
    nodes = []
    for port in ports:
        if port == ends[0]:
            nodes.append(driven)
        elif port in (ends[1], ground):
            nodes.append("0")
        else:
            nodes.append(f"{label}_{port}")
    return f"X{label} {' '.join(nodes)} {name}"


def resistance_deck(netlist, name, ports, unit_ends, array_ends, ground, kit, current=TEST_CURRENT_A):
    """Two copies of the array, a test current into one unit of one and through the other."""
    lines = [f"Resistance of {name}, generated by {GENERATOR}",
             f".lib {kit}/models/cornerRES.lib res_typ",
             f".include {os.path.abspath(netlist)}",
             copy_line("unit", name, ports, unit_ends, "unit_in", ground),
             copy_line("array", name, ports, array_ends, "array_in", ground),
             f"Iunit 0 unit_in {current:g}",
             f"Iarray 0 array_in {current:g}",
             ".control",
             "op",
             f"let unit_ohm = v(unit_in) / {current:g}",
             f"let array_ohm = v(array_in) / {current:g}",
             'echo "unit_ohm = $&unit_ohm"',
             'echo "array_ohm = $&array_ohm"',
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def run_deck(text, folder):
    """Run one deck in batch mode with one thread and return its output."""
    if shutil.which("ngspice") is None:
        raise ResistanceError("ngspice", "ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    simulation.write_spiceinit(folder, error=ResistanceError)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK=facts.KIT)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=DECK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ResistanceError("ngspice", f"the deck in {folder} ran past {DECK_TIMEOUT_S} s") from None
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResistanceError("ngspice", f"the deck in {folder} exited with {result.returncode}; "
                                         f"see {folder}/run.log")
    return result.stdout


def read_figure(output, name):
    """One figure that the deck echoes as 'name = value'."""
    prefix = name + " = "
    values = [line[len(prefix):].strip() for line in output.splitlines() if line.startswith(prefix)]
    if len(values) != 1:
        raise ResistanceError(name, f"{len(values)} lines of '{name}' in the ngspice output, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise ResistanceError(name, f"'{values[0]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ResistanceError(name, f"{value} ohm, a positive resistance is expected")
    return value


# Judgement

def judge(measured, expected, tolerance=TOLERANCE):
    """Relative deviation of each measured figure and the names of those outside the tolerance."""
    deviations = {}
    failed = []
    for name in ("unit", "array"):
        deviation = measured[name] / expected[name] - 1
        deviations[name] = deviation
        if abs(deviation) > tolerance:
            failed.append(name)
    return deviations, failed


def check(netlist, cell, name, folder, report=print):
    """Measure the unit and the array in ngspice and hold both to sheet resistance times squares."""
    expected = expected_figures(cell)
    first = cell["units"][0]
    unit_ends = (first["top"], first["bottom"])
    array_ends = ("A", "B")
    ground = cell["dummy"]
    ports = read_netlist(netlist, name, sorted(set(unit_ends + array_ends + (ground,))))
    kit = kit_folder()
    report(f"simulating {netlist} in {folder}")
    output = run_deck(resistance_deck(netlist, name, ports, unit_ends, array_ends, ground, kit), folder)
    measured = {"unit": read_figure(output, "unit_ohm"), "array": read_figure(output, "array_ohm")}
    deviations, failed = judge(measured, expected)
    labels = {"unit": f"unit {first['name']} ({unit_ends[0]} to {unit_ends[1]})",
              "array": f"array of {len(cell['units'])} ({array_ends[0]} to {array_ends[1]})"}
    for figure in ("unit", "array"):
        verdict = "off" if figure in failed else "ok"
        report(f"{labels[figure]}: {measured[figure]:.1f} ohm, expected {expected[figure]:.1f} ohm, "
               f"{deviations[figure] * 100:+.2f} % {verdict}")
    if failed:
        raise ResistanceError(", ".join(failed), f"more than {TOLERANCE * 100:g} % off sheet resistance times "
                                                 f"squares")
    return measured, expected


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.checks.resistance",
                                     description="Check the extracted resistor array against sheet resistance.")
    parser.add_argument("--netlist", default="build/extracted/resistor_array.spice",
                        help="extracted netlist (signoff extract)")
    parser.add_argument("--description", default="build/spec/primitives.json", help="description of the cells")
    parser.add_argument("--cell", default="resistor_array", help="cell of the description")
    parser.add_argument("--work", default="build/checks/resistance", help="folder of the deck and its log")
    args = parser.parse_args(argv)
    try:
        cell = load_cell(args.description, args.cell)
        check(args.netlist, cell, args.cell, args.work)
    except ResistanceError as error:
        print(f"resistance check failed: {error}", file=sys.stderr)
        return 1
    print("resistance check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
