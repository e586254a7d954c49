"""ROM bit tiles and their arrays"""

import klayout.db as db

from javelin_bias.layout import draw, row
from javelin_bias.layout.draw import BuildError, nm, snap

# Half spaces to the tile edge, so that abutted tiles keep the full space
ACTIV_EDGE = 105  # Act.b
METAL1_EDGE = 90  # M1.b
METAL2_EDGE = 105  # Mn.b
POLY_EDGE = 35  # Gat.d against the next tile's tap

# Substrate tie strip at the bottom of the tile
TAP_BOTTOM = 40
TAP_HEIGHT = 300  # contact with Cnt.c on both sides
CONT_IN_ACTIV = 70  # Cnt.c
PSD_OVER = 30  # pSD.c1
PSD_TO_GATE = 300  # pSD.j
TAP_TO_ACTIV = 210  # Act.b
CONTACT_PITCH = 360  # Cnt.b and 20

# Rails, lines and straps
METAL1_SPACE = 180  # M1.b
RAIL = 210  # Via1 with V1.c on both sides
VIA_OVER = 10  # V1.c
VIA_END = 50  # V1.c1
LINE = 210  # Via1 with more than M2.c on both sides
STRAP = 160  # M1.a, as wide as the PCell's own
OVERLAP = 10
POLY_TO_ACTIV = 70  # Gat.d
POLY_CONTACT_TO_ACTIV = 140  # Cnt.e


class Tile:
    """Geometry of one bit tile, in the coordinates of its cell."""

    def __init__(self, cell):
        if cell["pcell"] != "nmos":
            raise BuildError(f"the bit tile is drawn for the nmos PCell, not {cell['pcell']}")
        width = nm(cell["w"])
        length = nm(cell["l"])
        self.pcell = cell["pcell"]
        self.params = {"w": draw.um(width), "l": draw.um(length), "ng": "1", "model": cell["model"]}
        self.width, self.length = width, length

        # Columns of the finger
        self.left = ACTIV_EDGE
        self.source_x = self.left + row.COLUMN // 2
        self.gate_x = self.left + row.COLUMN + row.GATE_GAP
        self.drain_x = self.gate_x + length + row.GATE_GAP + row.COLUMN // 2
        self.size_x = self.left + 2 * (row.COLUMN + row.GATE_GAP) + length + ACTIV_EDGE

        # Tap strip and VSS rail
        self.tap = (TAP_BOTTOM, TAP_BOTTOM + TAP_HEIGHT)
        self.psd = (TAP_BOTTOM - PSD_OVER, TAP_BOTTOM + TAP_HEIGHT + PSD_OVER)
        self.rail = (METAL1_EDGE, METAL1_EDGE + RAIL)
        self.tap_y = (self.tap[0] + self.tap[1]) // 2
        if not self.rail[0] <= self.tap_y - draw.CONT // 2 < self.tap_y + draw.CONT // 2 <= self.rail[1]:
            raise BuildError("the VSS rail does not cover the tap contacts")

        # Finger above the tap, far enough from pSD for its gate
        self.bottom = max(self.psd[1] + PSD_TO_GATE, self.tap[1] + TAP_TO_ACTIV,
                          self.tap[1] + POLY_TO_ACTIV + row.POLY_OVERHANG)
        self.top = self.bottom + width

        # Drain pad for the bit line via
        half = draw.VIA1 // 2
        self.via_y = snap(self.bottom + width // 2)
        self.pad = (self.drain_x - half - VIA_OVER, self.via_y - half - VIA_END,
                    self.drain_x + half + VIA_OVER, self.via_y + half + VIA_END)

        # Word line above the finger and its pad
        metal_top = max(self.top, self.pad[3])
        self.word = (metal_top + METAL1_SPACE, metal_top + METAL1_SPACE + RAIL)
        contact_bottom = max(self.word[0] + (RAIL - draw.CONT) // 2, self.top + POLY_CONTACT_TO_ACTIV)
        self.poly_contact = contact_bottom + draw.CONT // 2
        self.poly = (min(contact_bottom - draw.CONT_IN_POLY, self.top + row.POLY_OVERHANG),
                     contact_bottom + draw.CONT + draw.CONT_IN_POLY)
        if self.poly[0] - self.top < POLY_TO_ACTIV:
            raise BuildError("the word line poly comes too close to the finger")
        self.size_y = max(self.word[1] + METAL1_EDGE, self.poly[1] + POLY_EDGE)

        # Bit line over the drain, VSS line over the source
        self.bit_line = (self.drain_x - LINE // 2, self.drain_x + LINE // 2)
        self.vss_line = (self.source_x - LINE // 2, self.source_x + LINE // 2)
        if self.bit_line[1] > self.size_x - METAL2_EDGE or self.vss_line[0] < METAL2_EDGE:
            raise BuildError("the Metal2 lines come too close to the tile edge")


def draw_tile(drawer, name, tile, bit):
    """Draw one bit tile: its drain joins the bit line only for a 1."""
    cell = drawer.cell(name)
    width, height = tile.size_x, tile.size_y
    variant = drawer.pcell(tile.pcell, tile.params)
    row.check_pcell(drawer, variant, tile.width, tile.length)
    drawer.place(cell, variant, tile.left, tile.bottom)

    # Tie the substrate under a VSS rail
    drawer.box(cell, "Activ", ACTIV_EDGE, tile.tap[0], width - ACTIV_EDGE, tile.tap[1])
    drawer.box(cell, "pSD", 0, tile.psd[0], width, tile.psd[1])
    margin = ACTIV_EDGE + CONT_IN_ACTIV
    drawer.contacts_along(cell, margin, width - margin, tile.tap_y, CONTACT_PITCH)
    drawer.box(cell, "Metal1", 0, tile.rail[0], width, tile.rail[1])

    # Strap the source down to the rail
    drawer.box(cell, "Metal1", tile.source_x - STRAP // 2, tile.rail[1] - OVERLAP, tile.source_x + STRAP // 2,
               tile.bottom + OVERLAP)

    # Join the VSS rail to the VSS line
    drawer.box(cell, "Metal2", tile.vss_line[0], 0, tile.vss_line[1], height)
    drawer.via1(cell, tile.source_x, (tile.rail[0] + tile.rail[1]) // 2)

    # Tie the gate to the word line
    drawer.box(cell, "GatPoly", 0, tile.poly[0], width, tile.poly[1])
    drawer.contact(cell, width // 2, tile.poly_contact)
    drawer.box(cell, "Metal1", 0, tile.word[0], width, tile.word[1])

    # Pad the drain, and drop the via to the bit line for a 1
    drawer.box(cell, "Metal1", *tile.pad)
    drawer.box(cell, "Metal2", tile.bit_line[0], 0, tile.bit_line[1], height)
    if bit:
        drawer.via1(cell, tile.drain_x, tile.via_y)

    drawer.box(cell, "prBoundary", 0, 0, width, height)
    return cell


def draw_rom(drawer, name, cell):
    """Draw a bit array, row 0 at the top, from one tile cell per bit value."""
    tile = Tile(cell)
    rows, columns = cell["rows"], cell["columns"]
    places = sorted((entry["row"], entry["column"]) for entry in cell["tiles"])
    if places != [(index // columns, index % columns) for index in range(rows * columns)]:
        raise BuildError(f"{name}: the tiles do not fill {rows} x {columns} places once each")
    top = drawer.cell(name)
    tiles = {}
    for entry in cell["tiles"]:
        bit = entry["bit"]
        if bit not in (0, 1):
            raise BuildError(f"{name}: tile {entry['name']} has bit {bit}")
        if bit not in tiles:
            tiles[bit] = draw_tile(drawer, f"{name}_bit{bit}", tile, bit)
        x = entry["column"] * tile.size_x
        y = (rows - 1 - entry["row"]) * tile.size_y
        top.insert(db.CellInstArray(tiles[bit].cell_index(), db.Trans(x, y)))

    # Ports on the rails and lines of the array
    width, height = columns * tile.size_x, rows * tile.size_y
    boundary = drawer.box(top, "prBoundary", 0, 0, width, height)
    pins = [("VSS", "Metal1", db.Box(0, tile.rail[0], width, tile.rail[1]))]
    for entry in cell["tiles"]:
        y = (rows - 1 - entry["row"]) * tile.size_y
        x = entry["column"] * tile.size_x
        if entry["column"] == 0:
            pins.append((entry["wl"], "Metal1", db.Box(0, y + tile.word[0], width, y + tile.word[1])))
        if entry["row"] == 0:
            pins.append((entry["bl"], "Metal2", db.Box(x + tile.bit_line[0], 0, x + tile.bit_line[1], height)))
    return draw.Drawn(top, boundary, pins)
