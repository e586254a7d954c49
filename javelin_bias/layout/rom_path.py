"""Whole ROM read path"""

import klayout.db as db

from javelin_bias.layout import channel, draw, mirror, rings, rom, sense
from javelin_bias.layout.draw import BuildError

# Spaces between the parts and to the outer ring
SENSE_TO_MIRROR = 1000
RING_CLEARANCE = 500
STRAP = 300
STRAP_OVERLAP = 100

# Via stacks and Metal3 routes: pads keep the Metal2 area rule, routes the endcap of Via2
PAD = (300, 500)
ROUTE = 300

# Word line pads left of the array
WORD_VIA_X = -500
WORD_STUB_END = -645

# Landings on the mirror's own Metal2 tracks, each with the mirror net whose track it must be, chosen so that
# the three routes do not cross. IN goes on to the track of BODY, which the read path ties to IN.
LANDINGS = {"IN": [("IN", -2150, -7660), ("BODY", -2150, -6460)], "OUT": [("OUT", -3400, -14470)],
            "VDD": [("VDD", -400, -15670)], "IREF": [("IREF", -1700, -51350)]}

# Feeds out of the sense column: OUT on the gate line of the nMOS diode and its copy, VDD on the rail to the
# left of OUT, so that their routes do not cross
VDD_LEFT_OF_OUT = 1000

# Mirror nets that the read bench sets, with their label points in the mirror cell
MIRROR_NETS = ("VG", "VX", "VC")

# Straps from the parts' rings to the outer ring, as x in the sense column and fractions of the mirror's sides
SENSE_STRAPS = (2000, 9000, 17000)
MIRROR_STEPS = 8
PIN_LENGTH = 600


def stack(drawer, cell, x, y, bottom="Metal1"):
    """A Via2 up to Metal3, on a Metal2 track or on a Via1 and pad over Metal1."""
    if bottom == "Metal1":
        drawer.via1(cell, x, y)
        drawer.box(cell, "Metal2", x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2)
    drawer.via(cell, "Via2", x, y)


def route(drawer, cell, points):
    """A Metal3 route through points, each segment horizontal or vertical."""
    half = ROUTE // 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise BuildError(f"{cell.name}: a Metal3 segment from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        drawer.box(cell, "Metal3", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def mirror_labels(cell, layer):
    """Label points of the mirror cell by net."""
    return {shape.text.string: shape.text.trans.disp for shape in cell.shapes(layer).each() if shape.is_text()}


def feeds(geometry, cell):
    """Points where IN, OUT and VDD leave the sense column, in its own coordinates."""
    tile_width = draw.nm(cell["tile"]["w"])
    out_x, out_y = geometry.out_feed
    return {"IN": (geometry.replica_x + 150, geometry.n_row + tile_width // 2), "OUT": (out_x, out_y),
            "VDD": (out_x - VDD_LEFT_OF_OUT, geometry.tap + sense.TAP // 2)}


def check_landings(drawer, name, block, labels):
    """Refuse a landing that is not on its own net's track, whose left end is that net's channel wire."""
    tracks = db.Region(block.begin_shapes_rec(drawer.layer["Metal2"])).merged()
    for net, landings in LANDINGS.items():
        for track_net, x, y in landings:
            if track_net not in labels:
                raise BuildError(f"{name}: the mirror cell names no net {track_net}")
            under = [polygon.bbox() for polygon in tracks.each() if polygon.inside(db.Point(x, y))]
            wire = labels[track_net].x - channel.WIRE // 2
            if len(under) != 1 or under[0].left != wire:
                raise BuildError(f"{name}: the landing of {net} at ({x}, {y}) nm is not on the mirror's Metal2 "
                                 f"track of {track_net}")


def draw_rom_path(drawer, name, cell, cells):
    """Draw the sense column upside down at the left of the mirror, the array under it, and join them on Metal3."""
    mirror_name = cell["mirror"]["cell"]
    if mirror_name not in cells:
        raise BuildError(f"{name}: the description holds no mirror cell {mirror_name}")
    top = drawer.cell(name)
    tile = cell["tile"]
    columns = len(cell["bit_lines"])
    rows = len(cell["word_lines"])
    array_description = {"pcell": "nmos", "model": tile["model"], "w": tile["w"], "l": tile["l"],
                         "rows": rows, "columns": columns, "tiles": cell["tiles"]}
    array = rom.draw_rom(drawer, f"{name}_array", array_description)
    column = sense.draw_sense(drawer, f"{name}_sense", cell)
    block = mirror.draw_mirror(drawer, mirror_name, cells[mirror_name])
    block_box = block.bbox_per_layer(drawer.layer["prBoundary"])
    labels = mirror_labels(block, drawer.layer["Metal1.text"])
    check_landings(drawer, name, block, labels)
    if column.boundary.bottom != 0 or array.boundary.left != 0 or array.boundary.bottom != 0:
        raise BuildError(f"{name}: the array and the sense column must have their origin at their lower left")

    # Place the mirror as drawn, the sense column turned upside down at its left, the array under the column
    top.insert(db.CellInstArray(block.cell_index(), db.Trans(0, 0)))
    sense_x = block_box.left - SENSE_TO_MIRROR - column.boundary.right
    sense_y = block_box.top
    sense_trans = db.Trans(db.Trans.M0, sense_x, sense_y)
    top.insert(db.CellInstArray(column.cell.cell_index(), sense_trans))
    array_top = sense_y - column.boundary.top
    array_y = array_top - array.boundary.height()
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans(sense_x, array_y)))

    def in_sense(x, y):
        point = sense_trans * db.Point(x, y)
        return point.x, point.y

    # Outer ring around the three parts
    parts = db.Box(sense_x + column.boundary.left, min(block_box.bottom, array_y), block_box.right, sense_y)
    inner = parts.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = rings.draw_ring(drawer, top, inner, "ptap")

    # Tie the array's VSS rails to the ring, and bring each word line to a Metal2 pad
    sense_geometry = sense.SenseColumn(cell, name)
    bit = sense_geometry.tile
    pins = []
    for row in range(rows):
        y0 = array_y + (rows - 1 - row) * bit.size_y
        drawer.box(top, "Metal1", inner.left - STRAP_OVERLAP, y0 + bit.rail[0], sense_x + 10, y0 + bit.rail[1])
        drawer.box(top, "Metal1", sense_x + WORD_STUB_END, y0 + bit.word[0], sense_x + 10, y0 + bit.word[1])
        middle = (bit.word[0] + bit.word[1]) // 2 + y0
        drawer.via1(top, sense_x + WORD_VIA_X, middle)
        pad = drawer.box(top, "Metal2", sense_x + WORD_VIA_X - PAD[0] // 2, middle - PAD[1] // 2,
                         sense_x + WORD_VIA_X + PAD[0] // 2, middle + PAD[1] // 2)
        pins.append((cell["word_lines"][row], "Metal2", pad))

    # Tie the sense column's ring and the mirror's ring to the outer ring
    ring_top = in_sense(0, sense.RING_BOTTOM)[1]
    for x in SENSE_STRAPS:
        x = sense_x + x
        drawer.box(top, "Metal1", x - STRAP // 2, ring_top - STRAP_OVERLAP, x + STRAP // 2, inner.top + STRAP_OVERLAP)
    mirror_ring = block_box.enlarged(-rings.PSD_OVER, -rings.PSD_OVER)
    for step in range(MIRROR_STEPS + 1):
        x = draw.snap(mirror_ring.left + rings.WIDTH + step * (mirror_ring.width() - 2 * rings.WIDTH) / MIRROR_STEPS)
        x = min(max(x, mirror_ring.left + STRAP // 2), mirror_ring.right - STRAP // 2)
        drawer.box(top, "Metal1", x - STRAP // 2, mirror_ring.top - STRAP_OVERLAP, x + STRAP // 2,
                   inner.top + STRAP_OVERLAP)
        drawer.box(top, "Metal1", x - STRAP // 2, inner.bottom - STRAP_OVERLAP, x + STRAP // 2,
                   mirror_ring.bottom + STRAP_OVERLAP)
    for step in range(1, 4):
        y = draw.snap(mirror_ring.bottom + step * mirror_ring.height() / 4)
        drawer.box(top, "Metal1", mirror_ring.right - STRAP_OVERLAP, y - STRAP // 2, inner.right + STRAP_OVERLAP,
                   y + STRAP // 2)

    # Routes on Metal3 from the sense column to the mirror's tracks
    starts = {net: in_sense(*point) for net, point in feeds(sense_geometry, cell).items()}
    for net, (x, y) in starts.items():
        stack(drawer, top, x, y)
        landings = [(land_x, land_y) for _, land_x, land_y in LANDINGS[net]]
        for land_x, land_y in landings:
            stack(drawer, top, land_x, land_y, bottom="Metal2")
        route(drawer, top, [(x, y), (x, landings[0][1])] + landings)

        # Name the net on the route's first leg, which runs from the feed towards the landing
        if net != "VDD":
            end = y - PIN_LENGTH if landings[0][1] < y else y + PIN_LENGTH
            drawer.name_net(top, net, "Metal3", db.Box(x - ROUTE // 2, y, x + ROUTE // 2, end))
    vdd_x = starts["VDD"][0]
    vdd_y = LANDINGS["VDD"][0][2]
    pins.append(("VDD", "Metal3", db.Box(vdd_x - ROUTE // 2, vdd_y - ROUTE // 2, vdd_x + PIN_LENGTH,
                                         vdd_y + ROUTE // 2)))

    # IREF from its track to a pad at the left of the cell
    _, iref_x, iref_y = LANDINGS["IREF"][0]
    stack(drawer, top, iref_x, iref_y, bottom="Metal2")
    pad_x = sense_x + WORD_VIA_X
    route(drawer, top, [(iref_x, iref_y), (pad_x, iref_y)])
    pins.append(("IREF", "Metal3", db.Box(pad_x - ROUTE // 2, iref_y - ROUTE // 2, pad_x + PIN_LENGTH,
                                          iref_y + ROUTE // 2)))

    # Ports of the sense column and the ring
    for index in range(columns):
        x0 = index * bit.size_x
        low = in_sense(x0 + bit.vss_line[0], PIN_LENGTH)
        high = in_sense(x0 + bit.vss_line[1], 0)
        pins.append((f"DOUT{index}", "Metal2", drawer.box(top, "Metal2", low[0], low[1], high[0], high[1])))
    pins.append(("VSS", "Metal1", db.Box(outer.left, outer.bottom, outer.right, outer.bottom + rings.WIDTH)))

    # Name the inner nets that the read bench reads or sets
    for index, line in enumerate(cell["bit_lines"]):
        x = sense_x + index * bit.size_x
        box = drawer.box(top, "Metal2", x + bit.bit_line[0], array_top - PIN_LENGTH // 2, x + bit.bit_line[1],
                         array_top + PIN_LENGTH // 2)
        drawer.name_net(top, line, "Metal2", box)
    for net, (layer, box) in sense_geometry.labels().items():
        low, high = in_sense(box.left, box.bottom), in_sense(box.right, box.top)
        drawer.name_net(top, net, layer, drawer.box(top, layer, low[0], low[1], high[0], high[1]))
    for net in MIRROR_NETS:
        if net not in labels:
            raise BuildError(f"{name}: the mirror cell names no net {net}")
        point = labels[net]
        wire = drawer.box(top, "Metal1", point.x - 150, point.y - 150, point.x + 150, point.y + 150)
        drawer.name_net(top, f"xmirror_{net}", "Metal1", wire)

    boundary = outer.enlarged(rings.PSD_OVER, rings.PSD_OVER)
    drawer.box(top, "prBoundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    return draw.Drawn(top, boundary, pins)
