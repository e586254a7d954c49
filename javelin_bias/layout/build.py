"""Draw every cell of a description"""

import json
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.db as db  # noqa: E402

from javelin_bias import netlist  # noqa: E402
from javelin_bias.layout import draw, island, mirror, resistors, rom, rom_path, sense  # noqa: E402

# Drawers of the primitives that return their port shapes unlabelled
DRAWERS = {"resistors": resistors.draw_resistors, "rom": rom.draw_rom, "rom_sense": sense.draw_sense}


def label_pins(drawer, top, drawn, ports, rename=str, dx=0):
    """Label every port of a drawn cell, moved by dx, and refuse a port without a shape."""
    found = {net for net, _, _ in drawn.pins}
    missing = [port for port in ports if port not in found]
    if missing:
        raise draw.BuildError(f"{drawn.cell.name}: no shape for ports {', '.join(missing)}")
    for net, layer, box in drawn.pins:
        drawer.label(top, rename(net), layer, box.moved(dx, 0))


def abut_drawn(drawer, name, base_name, base, shared):
    """Two copies of a drawn primitive side by side, boundary on boundary."""
    top = drawer.cell(name)
    drawn = DRAWERS[base["kind"]](drawer, base_name, base)
    width = drawn.boundary.width()
    for copy in (1, 2):
        dx = (copy - 1) * width
        top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(dx, 0)))
        label_pins(drawer, top, drawn, base["ports"], lambda net, copy=copy: net if net in shared else f"{net}_{copy}",
                   dx)
    return top


def build_cell(name, cells):
    drawer = draw.Drawer()
    cell = cells[name]
    kind = cell["kind"]
    if kind == "block":
        top = mirror.draw_mirror(drawer, name, cell)
    elif kind == "island":
        top = island.island_cell(drawer, name, cell["rows"][0], cell["ports"])
    elif kind in DRAWERS or kind == "rom_path":
        # A read path draws the mirror that its description names among the cells
        drawn = (rom_path.draw_rom_path(drawer, name, cell, cells) if kind == "rom_path"
                 else DRAWERS[kind](drawer, name, cell))
        label_pins(drawer, drawn.cell, drawn, cell["ports"])
        top = drawn.cell
    elif kind == "abut":
        base = cells[cell["of"]]
        shared = cell.get("shared", [])
        if base["kind"] == "island":
            top = island.abut_cell(drawer, name, cell["of"], base["rows"][0], base["ports"], shared)
        elif base["kind"] in DRAWERS:
            top = abut_drawn(drawer, name, cell["of"], base, shared)
        else:
            raise draw.BuildError(f"{name}: cannot abut a cell of kind '{base['kind']}'")
    else:
        raise draw.BuildError(f"{name}: unknown kind '{kind}'")
    return drawer.layout, top, ring_records(drawer, top)


def ring_records(drawer, top):
    """Every guard ring drawn, once per placement in the top cell, for the ring check."""
    records = []
    for index, ring in enumerate(drawer.rings):
        found = draw.placements(drawer.layout, top, ring["cell"])
        if not found:
            raise draw.BuildError(f"{top.name}: the ring drawn in {ring['cell']} is not placed")
        for copy, trans in enumerate(found, start=1):
            name = f"{ring['cell']} ring {index + 1}" + (f" copy {copy}" if len(found) > 1 else "")
            records.append(dict(ring, name=name, trans=trans.to_s()))
    return records


def write(layout, top, path):
    """Write one GDS whole or not at all."""
    write_whole(path, ".gds", layout.write)


def write_rings(records, name, path):
    """Write the ring records of one cell beside its GDS."""
    text = json.dumps({"generator": "javelin_bias.layout.build", "cell": name, "rings": records}, indent=1)

    def save(temporary):
        with open(temporary, "w") as handle:
            handle.write(text + "\n")
    write_whole(path, ".json", save)


def write_whole(path, suffix, save):
    """Write a file whole or not at all."""
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".tmp-", suffix=suffix)
    os.close(handle)
    try:
        save(temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(description, out, only):
    described, subcells = netlist.read_description(description, draw.BuildError)
    names = only.split(",") if only else list(described)
    cells = {**subcells, **described}
    unknown = [name for name in names if name not in described]
    if unknown:
        raise draw.BuildError(f"no cell named {', '.join(unknown)} in {description}")

    # Draw every cell before writing any
    drawn = {}
    for name in names:
        print(f"drawing {name}")
        drawn[name] = build_cell(name, cells)
    for name, (layout, top, rings) in drawn.items():
        path = os.path.join(out, name + ".gds")
        write(layout, top, path)
        write_rings(rings, name, os.path.join(out, name + ".rings.json"))
        print(f"wrote {path} with {len(rings)} rings")


try:
    main(globals().get("description", "build/spec/cells.json"), globals().get("out", "build/gds"),
         globals().get("only", ""))
except (draw.BuildError, OSError, KeyError, ValueError) as error:
    print(f"build.py: {error}", file=sys.stderr)
    sys.exit(1)
