"""Own layout rule checks"""

import argparse
import os
import sys

import klayout.db as db

from javelin_bias.checks import contacts, gds, latchup, widespace
from javelin_bias.layout import draw

CHECKS = {"latchup": latchup, "contacts": contacts, "widespace": widespace}

# Upper metals, which the generators do not draw yet
UPPER_LAYERS = {"Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
LAYERS = {**draw.LAYERS, **UPPER_LAYERS}


class RuleError(RuntimeError):
    """An input that the checks cannot read, naming the file, cell or layer."""


def read_layers(layout, cell, path, names, required):
    """Merged shapes of each layer under cell; a required layer absent from the file raises."""
    layers = {}
    for name in names:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            if name in required:
                raise RuleError(f"{path}: has no layer {name} {LAYERS[name][0]}/{LAYERS[name][1]}")
            layers[name] = db.Region()
            continue
        layers[name] = db.Region(cell.begin_shapes_rec(index)).merged()
    return layers


def judge_file(path, name, checks):
    """Report lines and violation count of the chosen checks on one cell of one GDS."""
    layout = gds.read(path, RuleError)
    cell = gds.top_cell(layout, path, RuleError, name)
    lines = []
    violations = 0
    for check in checks:
        module = CHECKS[check]
        layers = read_layers(layout, cell, path, module.LAYERS, module.REQUIRED)
        try:
            found, count = module.judge(layers)
        except widespace.GeometryError as error:
            raise RuleError(f"{path}: {error}") from None
        lines += [f"{cell.name}: {line}" if not line.startswith("  ") else line for line in found]
        violations += count
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.checks.rules",
                                     description="Check LU.b, whole contacts and the space beside wide metal "
                                                 "on every drawn cell, or on one GDS.")
    parser.add_argument("--descriptions", nargs="+", default=list(gds.DESCRIPTIONS), help="cell descriptions")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    parser.add_argument("--file", help="one GDS to check instead of the described cells")
    parser.add_argument("--cell", help="cell of --file to check (default: its one top cell)")
    parser.add_argument("--only", nargs="+", choices=sorted(CHECKS), default=list(CHECKS), help="checks to run")
    args = parser.parse_args(argv)

    judged = violations = 0
    try:
        if args.file:
            jobs = [(args.file, args.cell)]
        else:
            names = gds.described_cells(args.descriptions, RuleError)
            jobs = [(os.path.join(args.gds, name + ".gds"), name) for name in names]
        for path, name in jobs:
            lines, count = judge_file(path, name, args.only)
            print("\n".join(lines), flush=True)
            judged += 1
            violations += count
    except RuleError as error:
        print(f"rule check: {error}", file=sys.stderr)
        return 2
    print(f"rule check: {judged} cells judged by {', '.join(args.only)}, {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
