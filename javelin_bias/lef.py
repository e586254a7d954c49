"""LEF abstracts of the drawn cells"""

import argparse
import json
import os
import re
import sys

import klayout.db as db

from javelin_bias import kit, netlist

GENERATOR = "javelin_bias.lef"

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}


class LefError(Exception):
    """A cell whose abstract cannot be written, named in the message."""


def kit_file(*parts):
    return os.path.join(os.environ.get("PDK_ROOT", ""), kit.KIT, *parts)


TECH_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
LAYER_MAP = ("libs.tech", "klayout", "tech", "sg13g2.map")


def read_kit_text(path, what):
    if not os.path.exists(path):
        raise LefError(f"PDK_ROOT: the kit's {what} {path} does not exist")
    with open(path) as handle:
        return handle.read()


class Layers:
    """Routing layers of the kit's technology LEF with their GDS layers from the kit's layer map."""

    def __init__(self, tech_lef=None, layer_map=None):
        self.tech_lef = tech_lef or kit_file(*TECH_LEF)
        text = read_kit_text(self.tech_lef, "technology LEF")
        self.routing = set()
        for match in re.finditer(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
            if re.search(r"^\s*TYPE\s+ROUTING\s*;", match.group(2), re.M):
                self.routing.add(match.group(1))
        if not self.routing:
            raise LefError(f"{self.tech_lef} holds no routing layer")

        # Drawing, pin and text layers of every metal that the map names
        self.metals = {}
        self.boundary = None
        for line in read_kit_text(layer_map or kit_file(*LAYER_MAP), "layer map").splitlines():
            fields = line.split()
            if len(fields) != 4 or line.startswith("#") or not fields[2].isdigit() or not fields[3].isdigit():
                continue
            name, purposes, number = fields[0], fields[1].split(","), (int(fields[2]), int(fields[3]))
            if name == "DIEAREA":
                self.boundary = number
            elif name == "NAME" and purposes[0].endswith("/PIN"):
                self.metals.setdefault(purposes[0][:-4], {})["text"] = number
            elif "NET" in purposes:
                self.metals.setdefault(name, {})["drawing"] = number
            elif purposes == ["PIN", "LEFPIN"]:
                self.metals.setdefault(name, {})["pin"] = number
        self.metals = {name: layers for name, layers in self.metals.items() if "drawing" in layers}
        if self.boundary is None or not self.metals:
            raise LefError("the kit's layer map names no boundary or no metal")

    def drawn(self, layout, top, cell):
        """Metals that a cell draws, in the map's order; one that the technology LEF lacks is refused."""
        used = []
        for name, layers in self.metals.items():
            index = layout.find_layer(*layers["drawing"])
            if index is None or top.bbox_per_layer(index).empty():
                continue
            if name not in self.routing:
                raise LefError(f"{cell}: the cell draws {name} ({layers['drawing'][0]}/{layers['drawing'][1]}), "
                               f"which {os.path.basename(self.tech_lef)} does not have")
            used.append(name)
        return used


def read_gds(path, cell):
    """The layout of a cell's GDS and its one top cell."""
    if not os.path.exists(path):
        raise LefError(f"{cell}: {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"{cell}: {path} is not a readable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{cell}: {path} holds {len(tops)} top cells ({', '.join(top.name for top in tops)}), not one")
    if tops[0].name != cell:
        raise LefError(f"{cell}: the top cell of {path} is {tops[0].name}")
    return layout, tops[0]


def on_grid(value, cell):
    if value % round(kit.GRID_UM * 1000):
        raise LefError(f"{cell}: {value} nm is off the {kit.GRID_UM * 1000:g} nm grid")
    return value


def pins_of(layout, top, layers, metals, cell):
    """Pin boxes of the top cell by label, each on its metal; a pin shape without one label is refused."""
    pins = {}
    for metal in metals:
        entry = layers.metals[metal]
        pin_index = layout.find_layer(*entry["pin"]) if "pin" in entry else None
        text_index = layout.find_layer(*entry["text"]) if "text" in entry else None
        if pin_index is None:
            continue
        texts = [] if text_index is None else [shape.text for shape in top.shapes(text_index).each() if shape.is_text()]
        for shape in top.shapes(pin_index).each():
            box = shape.bbox()
            names = sorted({text.string for text in texts if box.contains(text.trans.disp.to_p())})
            where = f"({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g})"
            if not names:
                raise LefError(f"{cell}: the pin shape on {metal} from {where} um has no label")
            if len(names) > 1:
                raise LefError(f"{cell}: the pin shape on {metal} from {where} um has the labels {', '.join(names)}")
            pins.setdefault(names[0], []).append((metal, box))
    return pins


def obstructions(layout, top, layers, metals, pins):
    """Rectangles of every metal shape of the cell outside its pin boxes, by metal."""
    blocked = {}
    for metal in metals:
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.metals[metal]["drawing"]))).merged()
        for shapes in pins.values():
            region -= db.Region([box for layer, box in shapes if layer == metal])
        blocked[metal] = sorted((polygon.bbox() for polygon in region.decompose_trapezoids_to_region(0).each()),
                                key=lambda box: (box.bottom, box.left, box.top, box.right))
    return blocked


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".") or "0"


def rect(box, cell):
    for value in (box.left, box.bottom, box.right, box.top):
        on_grid(value, cell)
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def abstract(name, description, gds, layers):
    """The LEF text of one cell."""
    layout, top = read_gds(gds, name)
    if round(layout.dbu * 1000, 6) != 1:
        raise LefError(f"{name}: {gds} has a database unit of {layout.dbu} um, not 1 nm")
    boundary_index = layout.find_layer(*layers.boundary)
    boundary = db.Box() if boundary_index is None else top.bbox_per_layer(boundary_index)
    if boundary.empty():
        raise LefError(f"{name}: {gds} draws no boundary ({layers.boundary[0]}/{layers.boundary[1]})")
    metals = layers.drawn(layout, top, name)
    pins = pins_of(layout, top, layers, metals, name)
    ports = description["ports"]
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{name}: the port {', '.join(missing)} has no labelled pin shape in {gds}")
    extra = sorted(set(pins) - set(ports))
    if extra:
        raise LefError(f"{name}: the pin shapes labelled {', '.join(extra)} are not ports of the cell")

    lines = [f"# {name}, generated by {GENERATOR} from {gds}; do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;",
             f"  ORIGIN {um(-on_grid(boundary.left, name))} {um(-on_grid(boundary.bottom, name))} ;",
             f"  SIZE {um(on_grid(boundary.width(), name))} BY {um(on_grid(boundary.height(), name))} ;",
             "  SYMMETRY X Y ;"]
    for port in ports:
        pin = description["pins"][port]
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[pin['direction']]} ;", f"    USE {USES[pin['use']]} ;",
                  "    PORT"]
        for metal in metals:
            boxes = sorted((box for layer, box in pins[port] if layer == metal),
                           key=lambda box: (box.bottom, box.left, box.top, box.right))
            if boxes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {rect(box, name)}" for box in boxes]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, boxes in obstructions(layout, top, layers, metals, pins).items():
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {rect(box, name)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.lef", description="Write the LEF of every cell.")
    parser.add_argument("--descriptions", nargs="+", required=True, help="cell descriptions from netlist.py")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    parser.add_argument("--out", default="build/lef", help="folder for the LEF files")
    args = parser.parse_args(argv)
    texts = {}
    try:
        layers = Layers()
        for path in args.descriptions:
            try:
                with open(path) as handle:
                    cells = json.load(handle)["cells"]
            except (OSError, ValueError, KeyError) as error:
                raise LefError(f"{path} is not a cell description ({error})")
            for name, cell in cells.items():
                texts[name] = abstract(name, cell, os.path.join(args.gds, name + ".gds"), layers)
    except LefError as error:
        print(f"lef error: {error}", file=sys.stderr)
        return 2
    netlist.write_all({os.path.join(args.out, name + ".lef"): text for name, text in texts.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
