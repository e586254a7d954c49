"""Guard ring closure"""

import argparse
import json
import os
import sys

import klayout.db as db

from javelin_bias import netlist
from javelin_bias.checks import gds
from javelin_bias.layout import draw

LAYERS = gds.layers("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")

# Layers that must cover the whole ring, by tap
COVER = {"ptap": ("Activ", "Metal1", "pSD"), "ntap": ("Activ", "Metal1", "NWell")}


class RingError(RuntimeError):
    """An input that the check cannot read, naming the file, cell or layer."""


def expected_rings(name, cells):
    """Rings the generator draws in a cell of the description."""
    cell = cells[name]
    kind = cell["kind"]
    if kind == "block":
        return len(cell["rows"]) + 1
    if kind in ("island", "resistors", "rom_sense"):
        return 1
    if kind == "rom":
        return 0
    if kind == "abut":
        return 2 * expected_rings(cell["of"], cells)
    if kind == "rom_path":
        mirror = cell.get("mirror", {}).get("cell")
        if mirror not in cells:
            raise RingError(f"{name}: the description holds no mirror cell {mirror}")
        return 1 + 1 + expected_rings(mirror, cells)
    raise RingError(f"{name}: no ring count is known for a cell of kind '{kind}'")


def read_json(path, what):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise RingError(f"{what} {path} is missing; run make views") from None
    except (OSError, ValueError) as error:
        raise RingError(f"{what} {path} cannot be read: {error}") from None


def read_gds(path):
    layout = gds.read(path, RingError)
    return layout, gds.top_cell(layout, path, RingError)


def region(layout, cell, layer, trans=None):
    """Merged shapes of one layer under cell, moved by trans."""
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    if trans is not None:
        shapes.transform(trans)
    return shapes.merged()


def place(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um"


def judge_ring(layout, top, ring, layers):
    """Problems of one ring: uncovered band, missing contacts, devices outside the hole."""
    problems = []
    if ring["tap"] not in COVER:
        return [f"unknown tap '{ring['tap']}'"]
    outer = db.Box(*ring["outer"])
    width = ring["width"]
    inner = outer.enlarged(-width, -width)
    trans = db.ICplxTrans.from_s(ring["trans"])
    outer = outer.transformed(trans)
    inner = inner.transformed(trans)
    band = db.Region(outer) - db.Region(inner)

    # Cover the band on each layer
    for layer in COVER[ring["tap"]]:
        gaps = band - layers[layer]
        if not gaps.is_empty():
            first = min((polygon.bbox() for polygon in gaps.each()), key=lambda box: (box.bottom, box.left))
            problems.append(f"ring open: {layer} missing at {place(first)}")

    # Contact every side, each contact on diffusion and metal
    contacts = layers["Cont"] & band
    covered = layers["Activ"] & layers["Metal1"]
    loose = contacts - covered
    if not loose.is_empty():
        problems.append(f"ring open: contact off the diffusion or metal at {place(loose.bbox())}")
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        "top": db.Box(outer.left, outer.top - width, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, outer.left + width, outer.top),
        "right": db.Box(outer.right - width, outer.bottom, outer.right, outer.top),
    }
    for side, box in sides.items():
        if (contacts & db.Region(box)).is_empty():
            problems.append(f"ring open: no contact on the {side} side")

    # Hold every guarded device in the hole
    guarded = None
    for cell_trans in draw.placements(layout, top, ring["cell"]):
        if cell_trans.to_s() == trans.to_s():
            guarded = region(layout, layout.cell(layout.cell_by_name(ring["cell"])), "GatPoly", trans)
    if guarded is None:
        problems.append(f"the cell {ring['cell']} is not placed at {ring['trans']}")
        return problems
    outside = guarded - db.Region(inner)
    if not outside.is_empty():
        problems.append(f"device outside ring: poly at {place(outside.bbox())}")
    return problems


def judge_cell(name, cells, folder):
    """Report lines and failure count of one cell."""
    path = os.path.join(folder, name + ".gds")
    layout, top = read_gds(path)
    records = read_json(os.path.join(folder, name + ".rings.json"), "ring records")
    rings = records.get("rings") if isinstance(records, dict) else None
    if not isinstance(rings, list):
        raise RingError(f"ring records of {name} hold no list of rings")
    expected = expected_rings(name, cells)
    lines = [f"{name}: {len(rings)} rings drawn, {expected} expected"]
    failures = 0
    if len(rings) != expected:
        lines.append(f"  ring missing: {name} has {len(rings)} rings, its description {expected}")
        failures += 1
    if not rings:
        return lines, failures

    # Read each layer once
    layers = {}
    for layer in LAYERS:
        layers[layer] = region(layout, top, layer)
        if layer in ("Activ", "Metal1", "Cont") and layers[layer].is_empty():
            raise RingError(f"GDS {path} has no shapes on layer {layer} {LAYERS[layer][0]}/{LAYERS[layer][1]}")
    for ring in rings:
        try:
            problems = judge_ring(layout, top, ring, layers)
        except (KeyError, TypeError, ValueError) as error:
            raise RingError(f"ring record of {name} is garbled: {error!r}") from None
        verdict = "closed" if not problems else "FAIL"
        lines.append(f"  {ring['name']} ({ring['tap']}): {verdict}")
        lines += [f"  {problem}: {name}, {ring['name']}" for problem in problems]
        failures += bool(problems)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.checks.rings",
                                     description="Prove every guard ring of every cell closed around its devices.")
    parser.add_argument("--descriptions", nargs="+", default=list(gds.DESCRIPTIONS), help="cell descriptions")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells and their ring records")
    args = parser.parse_args(argv)

    judged = failures = 0
    try:
        for description in args.descriptions:
            cells, subcells = netlist.read_description(description, RingError)
            if not cells:
                raise RingError(f"description {description} lists no cells")
            for name in cells:
                lines, failed = judge_cell(name, {**subcells, **cells}, args.gds)
                print("\n".join(lines))
                judged += 1
                failures += failed
    except RingError as error:
        print(f"ring check: {error}", file=sys.stderr)
        return 2
    print(f"ring check: {judged} cells judged, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
