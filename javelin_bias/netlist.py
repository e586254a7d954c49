"""Cell descriptions, SPICE and CDL views"""

import argparse
import json
import os
import sys
import tempfile

from javelin_bias import floorplan, kit
from javelin_bias import spec as specs

GENERATOR = "javelin_bias.netlist"

def row_ports(row):
    nets = [row["well"]]
    for device in row["devices"].values():
        nets += [device.get("g", row["gate"]), device["s"], device["d"]]
    return sorted(set(nets))


def describe(spec):
    """Every cell drawn from one spec object."""
    rows = floorplan.mirror_rows(spec)
    suffix = kit.FORMS[spec.device]["suffix"]
    cells = {}
    cells[spec.cell] = {
        "kind": "block",
        "ports": ["VDD", "VSS", "IREF", "IN", "BODY", "OUT"],
        "rows": [rows[name] for name in floorplan.STACK],
    }
    cells["cc_mirror" + suffix] = {"kind": "island", "ports": row_ports(rows["pair"]), "rows": [rows["pair"]]}
    cells["nwell_island" + suffix] = {"kind": "island", "ports": row_ports(rows["replica"]),
                                      "rows": [rows["replica"]]}
    for name, base, tap, well in (("ptap_ring", rows["sinks"], "ptap", "VSS"),
                                  ("ntap_ring", rows["replica"], "ntap", "WELL")):
        cells[name + suffix] = {"kind": "island", "rows": [floorplan.guarded_row(base, tap, well)]}
        cells[name + suffix]["ports"] = row_ports(cells[name + suffix]["rows"][0])
    for name in ("cc_mirror" + suffix, "nwell_island" + suffix):
        cells[name + "_abut"] = abut(name, cells[name])
    return cells


def abut(name, base, shared=()):
    """Two copies of a cell side by side; shared nets, such as the substrate, keep their name."""
    ports = []
    for copy in (1, 2):
        ports += [port if port in shared else f"{port}_{copy}" for port in base["ports"]
                  if not (copy == 2 and port in shared)]
    return {"kind": "abut", "of": name, "shared": list(shared), "ports": ports}


def describe_primitives(primitives):
    """Cells of the matched pair, the resistor array and the ROM bit tiles."""
    cells = {}
    for spec in primitives:
        if isinstance(spec, specs.PairSpec):
            row = floorplan.matched_pair_row(spec)
            cells[spec.cell] = {"kind": "island", "ports": row_ports(row), "rows": [row]}
            shared = [row["well"]] if row["tap"] == "ptap" else []
            cells[spec.cell + "_abut"] = abut(spec.cell, cells[spec.cell], shared)
        elif isinstance(spec, specs.ResistorSpec):
            units = floorplan.resistor_units(spec)
            nets = []
            for unit in units:
                nets += [net for net in (unit["top"], unit["bottom"]) if net not in nets]
            cells[spec.cell] = {
                "kind": "resistors", "model": kit.RPPD["model"], "pcell": kit.RPPD["pcell"],
                "w": spec.w_um, "l": spec.l_um, "bends": spec.bends, "join": spec.join,
                "units": units, "dummy": "VSS", "dummies": floorplan.resistor_dummies("VSS"), "tap": "ptap",
                "ports": sorted(nets) + ["VSS"],
            }
            cells[spec.cell + "_abut"] = abut(spec.cell, cells[spec.cell], ["VSS"])
        elif isinstance(spec, specs.BitSpec):
            tiles, word_lines, bit_lines = floorplan.bit_tiles(spec)
            cells[spec.cell] = {
                "kind": "rom", "model": spec.device, "pcell": kit.DEVICES[spec.device]["pcell"],
                "w": spec.w_um, "l": spec.l_um, "tiles": tiles, "rows": len(word_lines),
                "columns": len(bit_lines), "ports": bit_lines + ["VSS"] + word_lines,
            }
        else:
            raise TypeError(f"no primitive is drawn from {type(spec).__name__}")
    return cells


# SPICE views
def size_um(value):
    """A size in um as a SPICE parameter, such as 0.5u."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text + "u"


def finger_width(row, name):
    """Finger width of one device of a row in um: its own where given, else the row's."""
    return row["devices"][name].get("w", row["w"])


def row_devices(row, suffix="", rename=None, dummies=True):
    """Instance lines of one row, dummies included unless told otherwise."""
    rename = rename or (lambda net: net + suffix)
    lines = []
    for name, device in row["devices"].items():
        units = device["units"]
        gate = device.get("g", row["gate"])
        lines.append(f"X{name}{suffix} {rename(device['d'])} {rename(gate)} {rename(device['s'])} "
                     f"{rename(row['well'])} {row['model']} w={size_um(units * finger_width(row, name))} "
                     f"l={size_um(row['l'])} "
                     f"ng={units} m=1")
    # Write the two end dummies of every line the row is folded into
    well = rename(row["well"])
    folds = len(row["lines"]) if dummies else 0
    for index in range(1, folds + 1):
        line = str(index) if folds > 1 else ""
        for side in ("L", "R"):
            lines.append(f"XD{row['name']}{side}{line}{suffix} {well} {well} {well} {well} {row['model']} "
                         f"w={size_um(row['w'])} l={size_um(row['l'])} ng=1 m=1")
    return lines


def resistor_devices(cell, suffix="", rename=None):
    """Instance lines of a resistor array, dummies included, on the substrate net VSS."""
    rename = rename or (lambda net: net + suffix)
    size = f"w={size_um(cell['w'])} l={size_um(cell['l'])} b={cell['bends']} m=1"
    return [f"X{unit['name']}{suffix} {rename(unit['top'])} {rename(unit['bottom'])} {rename('VSS')} "
            f"{cell['model']} {size}" for unit in cell["units"] + cell["dummies"]]


def bit_devices(cell):
    """One nMOS per bit, source and body on VSS."""
    return [f"X{tile['name']} {tile['d']} {tile['wl']} VSS VSS {cell['model']} w={size_um(cell['w'])} "
            f"l={size_um(cell['l'])} ng=1 m=1" for tile in cell["tiles"]]


def cell_devices(cell, suffix="", rename=None, dummies=True):
    if cell["kind"] in ("block", "island"):
        return [line for row in cell["rows"] for line in row_devices(row, suffix, rename, dummies)]
    if cell["kind"] == "resistors":
        return resistor_devices(cell, suffix, rename)
    if cell["kind"] == "rom":
        return bit_devices(cell)
    raise ValueError(f"no SPICE view for a cell of kind '{cell['kind']}'")


def spice_view(name, cell, cells, dummies=True):
    """The SPICE view of one cell as text; without dummies for simulation only."""
    lines = [f"* {name}, generated by {GENERATOR}; do not edit"]
    lines.append(f".subckt {name} {' '.join(cell['ports'])}")
    if cell["kind"] == "abut":
        base = cells[cell["of"]]
        shared = cell.get("shared", [])
        for copy in (1, 2):
            def rename(net, copy=copy):
                return net if net in shared else f"{net}_{copy}"
            lines.extend(cell_devices(base, f"_{copy}", rename))
    else:
        lines.extend(cell_devices(cell, dummies=dummies))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# CDL views
# Element letter of each model, as the kit's KLayout LVS reads a CDL
ELEMENTS = {**{model: "M" for model in kit.DEVICES}, kit.RPPD["model"]: "R"}


def cdl_element(line):
    """One instance line of a SPICE view as a CDL element, the letter of its model in place of the X."""
    fields = line.split()
    models = [field for field in fields[1:] if field in ELEMENTS]
    if not fields[0].startswith("X") or len(models) != 1:
        raise ValueError(f"no CDL element for the line '{line}'")
    return ELEMENTS[models[0]] + line[1:]


def cdl_view(name, cell, cells):
    """The CDL view of one cell as text, with the devices of its SPICE view, dummies included.

    No tap element is written. The kit's deck extracts ntap1 and ptap1 only
    under a "well" or "sub!" label on the TEXT layer, which the rings and tap
    strips do not carry, so a tap element would find no partner.
    """
    lines = spice_view(name, cell, cells).splitlines()
    lines[0] = f"* {name}, CDL view generated by {GENERATOR}; do not edit"
    return "\n".join(cdl_element(line) if line.startswith("X") else line for line in lines) + "\n"


def write_atomic(path, text):
    """Write a file whole or not at all."""
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".tmp-")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.netlist",
                                     description="Write the cell descriptions, SPICE and CDL views.")
    parser.add_argument("--spec", help="spec file with a [mirror] table, or with --primitives the tables of "
                                       "the primitives (default: the default spec objects)")
    parser.add_argument("--primitives", action="store_true",
                        help="write the primitives at their default sizes instead of a mirror")
    parser.add_argument("--cells", default="build/cells", help="folder for the SPICE and CDL views")
    parser.add_argument("--description", default="build/spec/cells.json", help="description for the layout")
    args = parser.parse_args(argv)
    try:
        if args.primitives:
            source = "primitives"
            cells = describe_primitives(specs.load_primitives(args.spec))
        else:
            spec = specs.load(args.spec)
            source = spec.cell
            cells = describe(spec)
    except specs.SpecError as error:
        print(f"spec error: {error}", file=sys.stderr)
        return 2

    # Render everything before writing anything
    views = {name: spice_view(name, cell, cells) for name, cell in cells.items()}
    cdl_views = {name: cdl_view(name, cell, cells) for name, cell in cells.items()}
    description = json.dumps({"generator": GENERATOR, "spec": source, "cells": cells}, indent=1)
    for name, text in views.items():
        write_atomic(os.path.join(args.cells, name + ".spice"), text)
        print(f"wrote {args.cells}/{name}.spice")
    for name, text in cdl_views.items():
        write_atomic(os.path.join(args.cells, name + ".cdl"), text)
        print(f"wrote {args.cells}/{name}.cdl")
    write_atomic(args.description, description + "\n")
    print(f"wrote {args.description}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
