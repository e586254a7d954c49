"""GDS input of the checks"""

import os

import klayout.db as db

from javelin_bias import netlist
from javelin_bias.layout import draw

DESCRIPTIONS = ("build/spec/cells.json", "build/spec/cells_hv.json", "build/spec/primitives.json",
                "build/spec/rom_parts.json", "build/spec/rom.json")


def layers(*names):
    """Layer and datatype of drawn layers, by their names in the generators."""
    return {name: draw.LAYERS[name] for name in names}


def read(path, error):
    """The layout of a GDS; a file that is missing, empty or unreadable raises error naming it."""
    if not os.path.exists(path):
        raise error(f"{path}: is missing; run make views")
    if os.path.getsize(path) == 0:
        raise error(f"{path}: is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as reason:
        raise error(f"{path}: cannot be read ({str(reason).splitlines()[0]})") from None
    return layout


def top_cell(layout, path, error, name=None):
    """The one top cell of a GDS, or the cell of the given name in it; anything else raises error naming the file."""
    tops = layout.top_cells()
    if not tops:
        raise error(f"{path}: has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise error(f"{path}: has {len(tops)} top cells ({names}), not one")
    if name is None:
        return tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path}: holds no cell {name} (its top cell is {tops[0].name})")
    return cell


def described_cells(paths, error):
    """Cell names of the descriptions, in their order."""
    names = []
    for path in paths:
        cells, _ = netlist.read_description(path, error)
        if not cells:
            raise error(f"description {path} names no cell")
        for name in cells:
            if name in names:
                raise error(f"cell {name} is described twice")
            names.append(name)
    return names
