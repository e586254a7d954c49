"""Draw every cell of a description"""

import json
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from javelin_bias.layout import draw, island, mirror  # noqa: E402


def build_cell(name, cells):
    drawer = draw.Drawer()
    cell = cells[name]
    kind = cell["kind"]
    if kind == "block":
        top = mirror.draw_mirror(drawer, name, cell)
    elif kind == "island":
        top = island.island_cell(drawer, name, cell["rows"][0], cell["ports"])
    elif kind == "abut":
        base = cells[cell["of"]]
        top = island.abut_cell(drawer, name, cell["of"], base["rows"][0], base["ports"])
    else:
        raise draw.BuildError(f"{name}: unknown kind '{kind}'")
    return drawer.layout, top


def write(layout, top, path):
    """Write one GDS whole or not at all."""
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".tmp-", suffix=".gds")
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(description, out, only):
    with open(description) as handle:
        cells = json.load(handle)["cells"]
    names = only.split(",") if only else list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise draw.BuildError(f"no cell named {', '.join(unknown)} in {description}")

    # Draw every cell before writing any
    drawn = {}
    for name in names:
        print(f"drawing {name}")
        drawn[name] = build_cell(name, cells)
    for name, (layout, top) in drawn.items():
        path = os.path.join(out, name + ".gds")
        write(layout, top, path)
        print(f"wrote {path}")


try:
    main(globals().get("description", "build/spec/cells.json"), globals().get("out", "build/gds"),
         globals().get("only", ""))
except (draw.BuildError, OSError, KeyError, ValueError) as error:
    print(f"build.py: {error}", file=sys.stderr)
    sys.exit(1)
