"""Cell descriptions, SPICE and CDL views"""

import argparse
import json
import os
import sys
import tempfile

from javelin_bias import floorplan, kit
from javelin_bias import spec as specs

GENERATOR = "javelin_bias.netlist"

# Direction and use of each port of the mirror block
MIRROR_PINS = {
    "VDD": {"direction": "inout", "use": "power"},
    "VSS": {"direction": "inout", "use": "ground"},
    "IREF": {"direction": "input", "use": "signal"},
    "IN": {"direction": "input", "use": "signal"},
    "BODY": {"direction": "inout", "use": "signal"},
    "OUT": {"direction": "output", "use": "signal"},
}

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

    # Pins: the block's own table, which the islands cut from its rows keep for the block's nets
    cells[spec.cell]["pins"] = {port: dict(MIRROR_PINS[port]) for port in cells[spec.cell]["ports"]}
    for name in ("cc_mirror" + suffix, "nwell_island" + suffix):
        cells[name]["pins"] = cell_pins(cells[name], cells, MIRROR_PINS)
    for name in ("ptap_ring" + suffix, "ntap_ring" + suffix):
        cells[name]["pins"] = cell_pins(cells[name], cells)
    for name in ("cc_mirror" + suffix, "nwell_island" + suffix):
        cells[name + "_abut"]["pins"] = abut_pins(cells[name + "_abut"], cells)
    return cells


def cell_pins(cell, cells, block_pins=None):
    """Direction and use of each port of a cell.

    A net of the block keeps the block's pin. In a cell that no block owns, the substrate under an nMOS or
    a resistor is ground and the n-well under a pMOS is power. Otherwise a net that is only a gate is an
    input, and every other net is an inout signal.
    """
    roles = {}
    for record in records(cell, cells):
        kind = kit.DEVICES.get(record["model"], {}).get("kind", "resistor")
        terminals = ("d", "g", "s", "b") if kind in ("nmos", "pmos") else ("p", "m", "b")
        for terminal, net in zip(terminals, record["nets"]):
            roles.setdefault(net, set()).add((kind, terminal))
    pins = {}
    for port in cell["ports"]:
        role = roles.get(port, set())
        if block_pins and port in block_pins:
            pins[port] = dict(block_pins[port])
        elif not block_pins and any(terminal == "b" for kind, terminal in role):
            use = "power" if {kind for kind, terminal in role if terminal == "b"} == {"pmos"} else "ground"
            pins[port] = {"direction": "inout", "use": use}
        elif role and all(terminal == "g" for kind, terminal in role):
            pins[port] = {"direction": "input", "use": "signal"}
        else:
            pins[port] = {"direction": "inout", "use": "signal"}
    return pins


def abut_pins(cell, cells):
    """Pins of an abutted pair, those of its base under the copies' names."""
    base = cells[cell["of"]]
    shared = cell.get("shared", [])
    pins = {}
    for copy in (1, 2):
        for port, pin in base["pins"].items():
            pins[port if port in shared else f"{port}_{copy}"] = dict(pin)
    return {port: pins[port] for port in cell["ports"]}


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
            cells[spec.cell]["pins"] = cell_pins(cells[spec.cell], cells)
            cells[spec.cell + "_abut"] = abut(spec.cell, cells[spec.cell], shared)
            cells[spec.cell + "_abut"]["pins"] = abut_pins(cells[spec.cell + "_abut"], cells)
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
            cells[spec.cell]["pins"] = cell_pins(cells[spec.cell], cells)
            cells[spec.cell + "_abut"] = abut(spec.cell, cells[spec.cell], ["VSS"])
            cells[spec.cell + "_abut"]["pins"] = abut_pins(cells[spec.cell + "_abut"], cells)
        elif isinstance(spec, specs.BitSpec):
            tiles, word_lines, bit_lines = floorplan.bit_tiles(spec)
            cells[spec.cell] = {
                "kind": "rom", "model": spec.device, "pcell": kit.DEVICES[spec.device]["pcell"],
                "w": spec.w_um, "l": spec.l_um, "tiles": tiles, "rows": len(word_lines),
                "columns": len(bit_lines), "ports": bit_lines + ["VSS"] + word_lines,
            }
            cells[spec.cell]["pins"] = cell_pins(cells[spec.cell], cells)
        else:
            raise TypeError(f"no primitive is drawn from {type(spec).__name__}")
    return cells


# Direction and use of each port of the ROM read path
def rom_pins(ports):
    pins = {"VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"},
            "IREF": {"direction": "input", "use": "signal"}}
    for port in ports:
        if port.startswith("WL"):
            pins[port] = {"direction": "input", "use": "signal"}
        elif port.startswith("DOUT"):
            pins[port] = {"direction": "output", "use": "signal"}
    return {port: pins[port] for port in ports}


def describe_rom(roms):
    """The read path of each ROM code, and the mirror block that each one instantiates."""
    cells = {}
    for rom in roms:
        mirror = describe(rom.mirror)[rom.mirror.cell]
        if cells.get(rom.mirror.cell, mirror) != mirror:
            raise specs.SpecError("mirror", f"two ROM cells hold different mirrors named {rom.mirror.cell}")
        cells[rom.mirror.cell] = mirror
        tiles, word_lines, bit_lines = floorplan.bit_tiles(rom_bits(rom))
        ports = ["VDD", "VSS", "IREF"] + word_lines + [f"DOUT{index}" for index in range(len(bit_lines))]
        cells[rom.cell] = {
            "kind": "rom_path", "ports": ports, "pins": rom_pins(ports), "code": list(rom.code),
            "tile": {"model": rom.tile_device, "w": rom.tile_w_um, "l": rom.tile_l_um},
            "tiles": tiles, "word_lines": word_lines, "bit_lines": bit_lines,
            "mirror": {"cell": rom.mirror.cell, "nets": ["VDD", "VSS", "IREF", "IN", "IN", "OUT"]},
            "diode": {"model": rom.tile_device, "w": rom.diode_w_um, "l": rom.diode_l_um,
                      "ng": floorplan.ring_fingers(rom.diode_w_um, "diode_w_um")},
            "cascode": {"model": rom.tile_device, "w": rom.cascode_w_um, "l": rom.cascode_l_um,
                        "ng": floorplan.ring_fingers(rom.cascode_w_um, "cascode_w_um")},
            "source": {"model": "sg13_lv_pmos", "w": rom.source_w_um, "l": rom.source_l_um,
                       "ng": floorplan.source_fingers(rom.source_w_um)},
            "inverter": {"n": {"model": rom.tile_device, "w": rom.inverter_n_w_um, "l": rom.inverter_l_um},
                         "p": {"model": "sg13_lv_pmos", "w": rom.inverter_p_w_um, "l": rom.inverter_l_um}},
        }
    return cells


def rom_bits(rom, cell=None):
    """The ROM's code as a bit-tile spec, for the tile floorplan."""
    return specs.BitSpec(cell=cell or rom.cell, device=rom.tile_device, w_um=rom.tile_w_um, l_um=rom.tile_l_um,
                         code=rom.code)


SENSE_CELL = "rom8x8_sense"


def describe_rom_parts(roms):
    """The bit array of each ROM code, alone and abutted with a copy that shares its word lines and VSS, and the
    sense column that the codes share."""
    cells = {}
    paths = describe_rom(roms)
    sense = {key: paths[roms[0].cell][key] for key in ("tile", "diode", "cascode", "source", "inverter",
                                                       "bit_lines")}
    for rom in roms[1:]:
        if any(paths[rom.cell][key] != value for key, value in sense.items()):
            raise specs.SpecError("cell", f"{rom.cell} sizes its sense column otherwise than {roms[0].cell}, and "
                                          "the codes share one sense column")
    ports = ["VDD", "VSS", "IN", "OUT"] + sense["bit_lines"] + [f"DOUT{index}" for index in
                                                               range(len(sense["bit_lines"]))]
    cells[SENSE_CELL] = dict(sense, kind="rom_sense", ports=ports)
    pins = {"VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"},
            "IN": {"direction": "inout", "use": "signal"}, "OUT": {"direction": "inout", "use": "signal"}}
    pins.update({line: {"direction": "inout", "use": "signal"} for line in sense["bit_lines"]})
    pins.update({port: {"direction": "output", "use": "signal"} for port in ports if port.startswith("DOUT")})
    cells[SENSE_CELL]["pins"] = {port: pins[port] for port in ports}
    for rom in roms:
        name = f"{rom.cell}_array"
        cells.update(describe_primitives([rom_bits(rom, name)]))
        shared = ["VSS"] + cells[name]["ports"][cells[name]["ports"].index("VSS") + 1:]
        cells[name + "_abut"] = abut(name, cells[name], shared)
        cells[name + "_abut"]["pins"] = abut_pins(cells[name + "_abut"], cells)
    return cells


def rom_records(cell):
    """Devices of a ROM read path: the array, the half-cell replica, the mirror, the distribution and the
    inverters, placed in the array's rows and then one row for each part."""
    tile = cell["tile"]
    rows = len(cell["word_lines"])
    records = [mos_record(record["name"], [record["d"], record["wl"], "VSS", "VSS"], tile["model"], tile["w"],
                          tile["l"], 1, (record["row"], record["column"])) for record in cell["tiles"]]
    sense = sense_records(cell, rows)
    mirror = {"name": "mirror", "nets": list(cell["mirror"]["nets"]), "model": cell["mirror"]["cell"],
              "params": {}, "place": (rows, 2)}
    return records + sense[:2] + [mirror] + sense[2:]


def sense_records(cell, first_row=0):
    """The half-cell replica, the distribution and the sense inverters of a read path."""
    tile = cell["tile"]
    rows = first_row

    # Two tiles in series with their gates on VDD draw half a cell's current out of the mirror's input
    records = [mos_record("MR1", ["IN", "VDD", "RMID", "VSS"], tile["model"], tile["w"], tile["l"], 1, (rows, 0)),
               mos_record("MR2", ["RMID", "VDD", "VSS", "VSS"], tile["model"], tile["w"], tile["l"], 1, (rows, 1))]

    # Distribution: the mirror's output into the nMOS diode MD, copied by MC out of MP, whose gate PBIAS the eight
    # sources share. The cascode MDC holds MD's drain at PBIAS, the drain of MC, so that MC copies MD exactly; the
    # nMOS diode MCB in MC's branch sets the cascode's gate.
    diode, cascode, source = cell["diode"], cell["cascode"], cell["source"]
    for column, (name, nets, size) in enumerate((("MD", ["DMID", "OUT", "VSS", "VSS"], diode),
                                                 ("MDC", ["OUT", "CBIAS", "DMID", "VSS"], cascode),
                                                 ("MC", ["PBIAS", "OUT", "VSS", "VSS"], diode),
                                                 ("MCB", ["CBIAS", "CBIAS", "PBIAS", "VSS"], cascode),
                                                 ("MP", ["CBIAS", "PBIAS", "VDD", "VDD"], source))):
        records.append(mos_record(name, nets, size["model"], size["w"], size["l"], size.get("ng", 1),
                                  (rows + 1, column)))
    for column, line in enumerate(cell["bit_lines"]):
        records.append(mos_record(f"MS{column}", [line, "PBIAS", "VDD", "VDD"], source["model"], source["w"],
                                  source["l"], source.get("ng", 1), (rows + 2, column)))

    # Sense inverters, DOUT high for a bit line pulled below half supply
    n, p = cell["inverter"]["n"], cell["inverter"]["p"]
    for column, line in enumerate(cell["bit_lines"]):
        records.append(mos_record(f"MIP{column}", [f"DOUT{column}", line, "VDD", "VDD"], p["model"], p["w"], p["l"],
                                  1, (rows + 3, column)))
        records.append(mos_record(f"MIN{column}", [f"DOUT{column}", line, "VSS", "VSS"], n["model"], n["w"], n["l"],
                                  1, (rows + 4, column)))
    return records


# SPICE views
def size_um(value):
    """A size in um as a SPICE parameter, such as 0.5u."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text + "u"


def finger_width(row, name):
    """Finger width of one device of a row in um: its own where given, else the row's."""
    return row["devices"][name].get("w", row["w"])


def mos_record(name, nets, model, w_um, l_um, fingers, place):
    """One MOS device: nets in the order d g s b, the sizes as the kit's models and symbols take them."""
    return {"name": name, "nets": list(nets), "model": model, "place": place,
            "params": {"w": size_um(w_um), "l": size_um(l_um), "ng": str(fingers), "m": "1"}}


def row_records(row, index=0, suffix="", rename=None, dummies=True, first_column=0):
    """Devices of one row, dummies included unless told otherwise, placed left to right."""
    rename = rename or (lambda net: net + suffix)
    records = []
    column = first_column
    for name, device in row["devices"].items():
        units = device["units"]
        gate = device.get("g", row["gate"])
        nets = [rename(device["d"]), rename(gate), rename(device["s"]), rename(row["well"])]
        records.append(mos_record(name + suffix, nets, row["model"], units * finger_width(row, name), row["l"],
                                  units, (index, column)))
        column += 1

    # Add the two end dummies of every line the row is folded into
    well = rename(row["well"])
    folds = len(row["lines"]) if dummies else 0
    for fold in range(1, folds + 1):
        line = str(fold) if folds > 1 else ""
        for side in ("L", "R"):
            records.append(mos_record(f"D{row['name']}{side}{line}{suffix}", [well] * 4, row["model"], row["w"],
                                      row["l"], 1, (index, column)))
            column += 1
    return records


def resistor_records(cell, suffix="", rename=None, first_column=0):
    """Units and dummies of a resistor array, left to right; the third net is the substrate VSS."""
    rename = rename or (lambda net: net + suffix)
    params = {"w": size_um(cell["w"]), "l": size_um(cell["l"]), "b": str(cell["bends"]), "m": "1"}
    return [{"name": unit["name"] + suffix, "nets": [rename(unit["top"]), rename(unit["bottom"]), rename("VSS")],
             "model": cell["model"], "params": dict(params), "place": (0, first_column + column)}
            for column, unit in enumerate(cell["units"] + cell["dummies"])]


def bit_records(cell, suffix="", rename=None, first_column=0):
    """One nMOS per bit, source and body on VSS, placed by word line and bit line."""
    rename = rename or (lambda net: net + suffix)
    return [mos_record(tile["name"] + suffix, [rename(tile["d"]), rename(tile["wl"]), rename("VSS"), rename("VSS")],
                       cell["model"], cell["w"], cell["l"], 1, (tile["row"], first_column + tile["column"]))
            for tile in cell["tiles"]]


def base_records(cell, suffix="", rename=None, dummies=True, first_column=0):
    if cell["kind"] in ("block", "island"):
        return [record for index, row in enumerate(cell["rows"])
                for record in row_records(row, index, suffix, rename, dummies, first_column)]
    if cell["kind"] == "resistors":
        return resistor_records(cell, suffix, rename, first_column)
    if cell["kind"] == "rom":
        return bit_records(cell, suffix, rename, first_column)
    if cell["kind"] == "rom_path":
        return rom_records(cell)
    if cell["kind"] == "rom_sense":
        return sense_records(cell)
    raise ValueError(f"no devices for a cell of kind '{cell['kind']}'")


def records(cell, cells, dummies=True):
    """Every device of a cell; an abutted pair holds two copies of its base, the second to the right."""
    if cell["kind"] != "abut":
        return base_records(cell, dummies=dummies)
    base = cells[cell["of"]]
    shared = cell.get("shared", [])
    devices = []
    for copy in (1, 2):
        def rename(net, copy=copy):
            return net if net in shared else f"{net}_{copy}"
        width = 1 + max((record["place"][1] for record in devices), default=-1)
        devices += base_records(base, f"_{copy}", rename, dummies, width + (1 if devices else 0))
    return devices


def instance_line(record):
    """One device or subcircuit as an X line of the SPICE view."""
    words = [f"X{record['name']}", *record["nets"], record["model"]]
    words += [f"{key}={value}" for key, value in record["params"].items()]
    return " ".join(words)


def row_devices(row, suffix="", rename=None, dummies=True):
    """Instance lines of one row, dummies included unless told otherwise."""
    return [instance_line(record) for record in row_records(row, 0, suffix, rename, dummies)]


def spice_view(name, cell, cells, dummies=True):
    """The SPICE view of one cell as text; without dummies for simulation only.

    A ROM read path holds the subcircuit of its mirror before its own.
    """
    lines = [f"* {name}, generated by {GENERATOR}; do not edit"]
    if cell["kind"] == "rom_path":
        mirror = cell["mirror"]["cell"]
        lines += spice_view(mirror, cells[mirror], cells, dummies).splitlines()[1:] + [""]
    lines.append(f".subckt {name} {' '.join(cell['ports'])}")
    lines.extend(instance_line(record) for record in records(cell, cells, dummies))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# CDL views
# Element letter of each model, as the kit's KLayout LVS reads a CDL
ELEMENTS = {**{model: "M" for model in kit.DEVICES}, kit.RPPD["model"]: "R"}


def cdl_element(line, subcircuits=()):
    """One instance line of a SPICE view as a CDL element, the letter of its model in place of the X.

    An instance of a subcircuit of the view stays an X line.
    """
    fields = line.split()
    if fields and fields[0].startswith("X") and fields[-1] in subcircuits:
        return line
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
    subcircuits = [cell["mirror"]["cell"]] if cell["kind"] == "rom_path" else []
    return "\n".join(cdl_element(line, subcircuits) if line.startswith("X") else line for line in lines) + "\n"


def read_description(path, error=ValueError):
    """Cells and subcells of a description that main wrote; a missing or garbled one raises error naming it."""
    try:
        with open(path) as handle:
            contents = json.load(handle)
    except FileNotFoundError:
        raise error(f"description {path} is missing; run make views") from None
    except ValueError as reason:
        raise error(f"description {path} is not JSON ({reason})") from None
    except OSError as reason:
        raise error(f"description {path} cannot be read ({reason})") from None
    cells = contents.get("cells") if isinstance(contents, dict) else None
    if not isinstance(cells, dict):
        raise error(f"description {path} holds no table of cells")
    subcells = contents.get("subcells", {})
    if not isinstance(subcells, dict):
        raise error(f"description {path} holds subcells that are not a table of cells")
    return cells, subcells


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


def write_all(texts):
    """Write every file of a mapping from path to text, each whole, and report it."""
    for path, text in texts.items():
        write_atomic(path, text)
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.netlist",
                                     description="Write the cell descriptions, SPICE and CDL views.")
    parser.add_argument("--spec", help="spec file with a [mirror] table, or with --primitives the tables of "
                                       "the primitives (default: the default spec objects)")
    parser.add_argument("--primitives", action="store_true",
                        help="write the primitives at their default sizes instead of a mirror")
    parser.add_argument("--rom", action="store_true",
                        help="write the ROM read paths of the three signed-off codes, or with --spec those of a "
                             "file of [[rom]] tables, instead of a mirror")
    parser.add_argument("--parts", action="store_true", help="with --rom, write the drawn parts of the read paths")
    parser.add_argument("--cells", default="build/cells", help="folder for the SPICE and CDL views")
    parser.add_argument("--description", default="build/spec/cells.json", help="description for the layout")
    args = parser.parse_args(argv)
    try:
        if args.primitives and args.rom:
            raise specs.SpecError("rom", "--rom and --primitives write different cells; give one of them")
        if args.primitives:
            source = "primitives"
            cells = describe_primitives(specs.load_primitives(args.spec))
        elif args.rom and args.parts:
            source = "rom parts"
            cells = describe_rom_parts(specs.load_rom(args.spec))
        elif args.rom:
            source = "rom"
            cells = describe_rom(specs.load_rom(args.spec))
        else:
            spec = specs.load(args.spec)
            source = spec.cell
            cells = describe(spec)
    except specs.SpecError as error:
        print(f"spec error: {error}", file=sys.stderr)
        return 2

    # Render everything before writing anything. A ROM read path holds its mirror, whose views and whose place
    # among the described cells are the mirror's own: the description lists it under "subcells", which the
    # layout draws only as an instance.
    written = {name: cell for name, cell in cells.items()
               if not args.rom or args.parts or cell["kind"] == "rom_path"}
    views = {name: spice_view(name, cell, cells) for name, cell in written.items()}
    cdl_views = {name: cdl_view(name, cell, cells) for name, cell in written.items()}
    contents = {"generator": GENERATOR, "spec": source, "cells": written}
    if len(written) < len(cells):
        contents["subcells"] = {name: cell for name, cell in cells.items() if name not in written}
    description = json.dumps(contents, indent=1)
    files = {os.path.join(args.cells, name + ".spice"): text for name, text in views.items()}
    files.update({os.path.join(args.cells, name + ".cdl"): text for name, text in cdl_views.items()})
    files[args.description] = description + "\n"
    write_all(files)
    return 0


if __name__ == "__main__":
    sys.exit(main())
