"""Sense column of the ROM read path"""

import klayout.db as db

from javelin_bias.layout import draw, rings, rom
from javelin_bias.layout.draw import BuildError, nm, snap

# Column of a bit-line source drawn across the tile pitch: finger width and its margin in the column
FINGER_MARGIN = 110

# Rows of the column, bottom to top, in nm
RING_BOTTOM = 300
CLEARANCE = 500
ABOVE_PAD = 400
WELL_GAP = 700
MIP_ABOVE_WELL = 500
MS_ABOVE_MIP = 250
TAP_ABOVE_MS = 600
TAP = 360
WELL_OVER_TAP = 400
TOP_MARGIN = 400
LEFT_STRAP = (-600, -440)

# Gate contacts: the contact's centre beyond the finger, its poly pad and its Metal1 pad to the bit line via
CONTACT_BEYOND = 285
POLY_PAD = 150
METAL_PAD = 105
VIA_PAD = (620, 910)

# Metal1 and Metal2 end 50 nm past an end via (V1.c1, M2.c1)
VIA_END = 145

# Pin shapes at the top and bottom edges
PIN_LENGTH = 600

# The kit's nMOS PCell: diffusion of an end source or drain, and of one between two fingers, across the gates
END_DIFFUSION = 340
INNER_DIFFUSION = 380
CONTACT_COLUMN = 150

# Distribution in the ring: space between its devices, the Via1 pads on a contact column and the joins on Metal2
DEVICE_GAP = 600
COLUMN_PAD = (110, 145)
JOIN = 105

# Straps of MP's drains and of the bias, beyond the sources
DRAIN_STRAP_SPACE = 180
STRAP_WIDTH = 160
BIAS_STRAP_SPACE = 260


class Fingers:
    """Places of an nMOS of the kit's PCell in fingers: its extent, gate centres and contact columns, in nm from
    its left edge."""

    def __init__(self, device):
        self.count = device["ng"]
        self.length = nm(device["l"])
        self.height = nm(device["w"]) // self.count
        step = self.length + INNER_DIFFUSION
        self.extent = 2 * END_DIFFUSION + self.count * self.length + (self.count - 1) * INNER_DIFFUSION
        self.gates = [END_DIFFUSION + self.length // 2 + index * step for index in range(self.count)]
        self.columns = [CONTACT_COLUMN + index * step for index in range(self.count + 1)]


class SenseColumn:
    """Heights and widths of the sense column, in the coordinates of its cell."""

    def __init__(self, cell, name):
        self.tile = rom.Tile({"pcell": "nmos", "w": cell["tile"]["w"], "l": cell["tile"]["l"],
                              "model": cell["tile"]["model"]})
        self.pitch = self.tile.size_x
        self.columns = len(cell["bit_lines"])
        source = cell["source"]
        self.fingers = source["ng"]
        self.finger = nm(source["w"]) // self.fingers
        self.length = nm(source["l"])
        if self.finger + 2 * FINGER_MARGIN > self.pitch:
            raise BuildError(f"{name}: a source finger of {self.finger} nm does not fit the {self.pitch} nm column")
        self.n_width = nm(cell["inverter"]["n"]["w"])
        self.p_width = nm(cell["inverter"]["p"]["w"])
        self.inverter_length = nm(cell["inverter"]["p"]["l"])
        self.diode = Fingers(cell["diode"])
        self.cascode = Fingers(cell["cascode"])

        # Rows
        self.ring_inner_bottom = RING_BOTTOM + rings.WIDTH
        self.n_row = self.ring_inner_bottom + CLEARANCE
        tallest = max(self.diode.height, self.cascode.height, self.n_width, nm(cell["tile"]["w"]))
        self.gate_row = self.n_row + tallest + CONTACT_BEYOND
        self.ring_inner_top = self.n_row + tallest + CONTACT_BEYOND + METAL_PAD + ABOVE_PAD

        # Joins on Metal2 across the distribution's fingers: DMID low, the others high
        shortest = min(self.diode.height, self.cascode.height)
        self.join_low = self.n_row + shortest // 4
        self.join_high = self.n_row + 3 * shortest // 4
        if self.join_high - self.join_low < 2 * COLUMN_PAD[1] + 2 * JOIN:
            raise BuildError(f"{name}: fingers of {shortest} nm leave no room for two joins on Metal2")

        self.well_bottom = self.ring_inner_top + rings.WIDTH + WELL_GAP
        self.p_row = self.well_bottom + MIP_ABOVE_WELL
        self.source_row = self.p_row + self.p_width + MS_ABOVE_MIP
        self.source_pitch = self.length + 2 * 40 + 300
        self.source_height = self.fingers * self.source_pitch + 300
        self.tap = self.source_row + self.source_height + TAP_ABOVE_MS
        self.well_top = self.tap + TAP + WELL_OVER_TAP
        self.top = self.well_top + TOP_MARGIN

        # MP is a ninth column of the sources; the strap of its drains and the bias strap lie beyond it
        self.diode_column = self.columns * self.pitch
        self.right_edge = self.diode_column + FINGER_MARGIN + self.finger
        self.drain_strap = (self.right_edge + DRAIN_STRAP_SPACE, self.right_edge + DRAIN_STRAP_SPACE + STRAP_WIDTH)
        self.strap = (self.drain_strap[1] + BIAS_STRAP_SPACE, self.drain_strap[1] + BIAS_STRAP_SPACE + STRAP_WIDTH)
        self.poly_end = self.strap[1] + 120

        # The copy, the nMOS diode, its cascode, the cascode's bias diode and the replica in the ring
        self.copy_x = self.strap[1] + 300
        self.diode_x = self.copy_x + self.diode.extent + DEVICE_GAP
        self.cascode_x = self.diode_x + self.diode.extent + DEVICE_GAP
        self.bias_x = self.cascode_x + self.cascode.extent + DEVICE_GAP
        self.replica_x = self.bias_x + self.cascode.extent + 600
        self.second_x = self.replica_x + 810 + 300

        # OUT leaves on the gate line above the nMOS diode, CBIAS rises between the cascode and its bias diode
        self.out_feed = (self.diode_x + self.diode.columns[1], self.gate_row)
        self.bias_riser = self.bias_x - DEVICE_GAP // 2

    def labels(self):
        """Inner nets that the benches read or set, each with its metal and a box on that metal."""
        gate, bar = self.gate(0), self.bar(1)
        x, y = self.diode_x + self.diode.columns[1], self.join_low
        return {"PBIAS": ("Metal1", db.Box(self.strap[0], gate[0], self.strap[1], gate[1])),
                "CBIAS": ("Metal1", db.Box(self.drain_strap[0], bar[0], self.drain_strap[1], bar[1])),
                "DMID": ("Metal2", db.Box(x - JOIN, y - JOIN, x + JOIN, y + JOIN))}

    def bar(self, index):
        """Bottom and top of the Metal1 bar of a source's diffusion index, 0 at the bottom."""
        bottom = self.source_row + index * self.source_pitch
        return bottom + 70, bottom + 230

    def gate(self, index):
        bottom = self.source_row + index * self.source_pitch + 340
        return bottom, bottom + self.length


def gate_contact(drawer, cell, x_gate, y_finger_edge, below, via_x=None, centre=None):
    """A contact on a vertical gate beyond its finger, its poly and Metal1 pads, and a Via1 at via_x; centre
    places the contact farther out than CONTACT_BEYOND."""
    if centre is None:
        centre = y_finger_edge - CONTACT_BEYOND if below else y_finger_edge + CONTACT_BEYOND
    drawer.box(cell, "GatPoly", x_gate - POLY_PAD, centre - POLY_PAD, x_gate + POLY_PAD, centre + POLY_PAD)
    edge = y_finger_edge - 180 if below else y_finger_edge + 180
    drawer.box(cell, "GatPoly", x_gate - 65, min(edge, centre), x_gate + 65, max(edge, centre))
    drawer.contact(cell, x_gate, centre)
    # Metal1 ends 50 nm past the contact (M1.c1) and the via (V1.c1)
    right = via_x + VIA_END if via_x is not None else x_gate + 130
    drawer.box(cell, "Metal1", x_gate - 130, centre - METAL_PAD, right, centre + METAL_PAD)
    if via_x is not None:
        drawer.via1(cell, via_x, centre)
    return centre


def draw_sense(drawer, name, cell):
    """Draw the replica, the distribution and the sense inverters, each bit line on a straight Metal2 track."""
    sense = SenseColumn(cell, name)
    tile = sense.tile
    top = drawer.cell(name)

    # The nMOS and their ring in a cell of their own, so that the ring holds every gate of its cell
    n_side = drawer.cell(name + "_nmos")
    pins = []
    bit_x = (tile.bit_line[0] + tile.bit_line[1]) // 2
    out_x = (tile.vss_line[0] + tile.vss_line[1]) // 2

    # Variants of the kit's PCells
    nmos = cell["inverter"]["n"]["model"]
    pmos = cell["inverter"]["p"]["model"]
    source_cell = drawer.pcell("pmos", {"w": draw.um(sense.finger * sense.fingers), "l": draw.um(sense.length),
                                        "ng": str(sense.fingers), "model": cell["source"]["model"]})
    p_cell = drawer.pcell("pmos", {"w": draw.um(sense.p_width), "l": draw.um(sense.inverter_length), "ng": "1",
                                   "model": pmos})
    n_cell = drawer.pcell("nmos", {"w": draw.um(sense.n_width), "l": draw.um(sense.inverter_length), "ng": "1",
                                   "model": nmos})
    distribution = {}
    for key in ("diode", "cascode"):
        device = cell[key]
        distribution[key] = drawer.pcell("nmos", {"w": draw.um(nm(device["w"])), "l": draw.um(nm(device["l"])),
                                                  "ng": str(device["ng"]), "model": device["model"]})
        fingers = getattr(sense, key)
        active = distribution[key].bbox_per_layer(drawer.layer["Activ"])
        if (active.width(), active.height()) != (fingers.extent, fingers.height):
            raise BuildError(f"{name}: the {key} PCell draws Activ {active}, not {fingers.extent} by "
                             f"{fingers.height}")
    tile_cell = drawer.pcell("nmos", {"w": draw.um(nm(cell["tile"]["w"])), "l": draw.um(nm(cell["tile"]["l"])),
                                      "ng": "1", "model": cell["tile"]["model"]})
    active = source_cell.bbox_per_layer(drawer.layer["Activ"])
    if (active.width(), active.height()) != (sense.source_height, sense.finger):
        raise BuildError(f"{name}: the source PCell draws Activ {active}, not {sense.source_height} by {sense.finger}")

    # Sources and MP, turned so that their fingers run across the columns
    for column in range(sense.columns + 1):
        x0 = column * sense.pitch
        top.insert(db.CellInstArray(source_cell.cell_index(),
                                    db.Trans(db.Trans.R90, x0 + FINGER_MARGIN + sense.finger, sense.source_row)))
        for index in range(1, sense.fingers + 1, 2):
            low, high = sense.bar(index)
            middle = (low + high) // 2
            if column < sense.columns:
                drawer.box(top, "Metal1", x0 + VIA_PAD[0], middle - METAL_PAD, x0 + VIA_PAD[1], middle + METAL_PAD)
                drawer.via1(top, x0 + bit_x, middle)
            else:
                drawer.box(top, "Metal1", x0 + FINGER_MARGIN, low, sense.drain_strap[1], high)

    # VDD bars across every source, and the strap that joins them at the left
    right_edge = sense.right_edge
    for index in range(0, sense.fingers + 1, 2):
        low, high = sense.bar(index)
        drawer.box(top, "Metal1", LEFT_STRAP[0], low, right_edge, high)
    drawer.box(top, "Metal1", LEFT_STRAP[0], sense.bar(0)[0], LEFT_STRAP[1], sense.tap + TAP)

    # Strap of MP's drains (CBIAS), and the bias strap with the gates carried past both to contacts
    last_drain = sense.fingers if sense.fingers % 2 else sense.fingers - 1
    first, last = sense.bar(1), sense.bar(last_drain)
    drawer.box(top, "Metal1", sense.drain_strap[0], first[0], sense.drain_strap[1], last[1])
    for index in range(sense.fingers):
        low, high = sense.gate(index)
        drawer.box(top, "GatPoly", right_edge, low, sense.poly_end, high)
        middle = (low + high) // 2
        drawer.contact(top, (sense.strap[0] + sense.strap[1]) // 2, middle)
    drawer.box(top, "Metal1", sense.strap[0], sense.gate(0)[0], sense.strap[1], sense.bar(sense.fingers)[1])

    # N-well tap and VDD rail along the top
    drawer.box(top, "Activ", LEFT_STRAP[0], sense.tap, right_edge, sense.tap + TAP)
    drawer.contacts_along(top, LEFT_STRAP[0] + 100, right_edge - 100, sense.tap + TAP // 2, rings.CONTACT_PITCH)
    rail_right = sense.second_x + 810 + 300
    drawer.box(top, "Metal1", LEFT_STRAP[0], sense.tap, rail_right, sense.tap + TAP)
    pins.append(("VDD", "Metal1", db.Box(LEFT_STRAP[0], sense.tap, right_edge, sense.tap + TAP)))

    # Inverters: the pMOS under the sources, the nMOS in the ring, DOUT on the left track
    for column in range(sense.columns):
        x0 = column * sense.pitch
        left = x0 + tile.left
        gate_x = left + 340 + sense.inverter_length // 2
        drawer.place(top, p_cell, left, sense.p_row)
        drawer.place(n_side, n_cell, left, sense.n_row)

        # Sources to VDD and VSS
        drawer.box(top, "Metal1", left + 580, sense.p_row + sense.p_width - 10, left + 740, sense.bar(0)[1])
        drawer.box(n_side, "Metal1", left + 580, RING_BOTTOM, left + 740, sense.n_row + 10)

        # Gates to the bit line
        gate_contact(drawer, top, gate_x, sense.p_row, True, x0 + bit_x)
        n_gate = gate_contact(drawer, n_side, gate_x, sense.n_row + sense.n_width, False, x0 + bit_x)

        # Drains to DOUT
        for side, row, width in ((top, sense.p_row, sense.p_width), (n_side, sense.n_row, sense.n_width)):
            middle = row + width // 2
            drawer.box(side, "Metal1", x0 + tile.vss_line[0], middle - 145, x0 + tile.vss_line[1], middle + 145)
            drawer.via1(side, x0 + out_x, middle)
        dout = f"DOUT{column}"
        drawer.box(top, "Metal2", x0 + tile.vss_line[0], 0, x0 + tile.vss_line[1], sense.p_row + sense.p_width // 2
                   + 145)
        pins.append((dout, "Metal2", db.Box(x0 + tile.vss_line[0], 0, x0 + tile.vss_line[1], PIN_LENGTH)))

        # Bit line from the top edge down to the nMOS gate
        line = cell["bit_lines"][column]
        drawer.box(top, "Metal2", x0 + tile.bit_line[0], n_gate - VIA_END, x0 + tile.bit_line[1], sense.top)
        pins.append((line, "Metal2", db.Box(x0 + tile.bit_line[0], sense.top - PIN_LENGTH, x0 + tile.bit_line[1],
                                            sense.top)))

    # Distribution in the ring: the copy MC, the nMOS diode MD, its cascode MDC and the cascode's bias diode MCB
    places = {"MC": (sense.copy_x, "diode"), "MD": (sense.diode_x, "diode"), "MDC": (sense.cascode_x, "cascode"),
              "MCB": (sense.bias_x, "cascode")}
    for device, (x, key) in places.items():
        drawer.place(n_side, distribution[key], x, sense.n_row)

    def columns(device, odd):
        x, key = places[device]
        return [x + column for index, column in enumerate(getattr(sense, key).columns) if index % 2 == odd]

    def gate_xs(device):
        x, key = places[device]
        return [x + gate for gate in getattr(sense, key).gates]

    def top_of(device):
        return sense.n_row + getattr(sense, places[device][1]).height

    def pad(cell, x, y):
        drawer.box(cell, "Metal1", x - COLUMN_PAD[0], y - COLUMN_PAD[1], x + COLUMN_PAD[0], y + COLUMN_PAD[1])
        drawer.via1(cell, x, y)

    def join(xs, y):
        for x in xs:
            pad(n_side, x, y)
        return drawer.box(n_side, "Metal2", min(xs) - VIA_END, y - JOIN, max(xs) + VIA_END, y + JOIN)

    def rise(x, y1, y2):
        drawer.box(top, "Metal2", x - JOIN, y1 - VIA_END, x + JOIN, y2 + VIA_END)

    # Sources of MC and MD to the ring below
    for device in ("MC", "MD"):
        for x in columns(device, 0):
            drawer.box(n_side, "Metal1", x - 80, RING_BOTTOM, x + 80, sense.n_row + 10)

    # Gate contacts on one row: OUT on the gates of MC and MD, CBIAS on those of MDC and MCB
    out_gates = gate_xs("MC") + gate_xs("MD")
    bias_gates = gate_xs("MDC") + gate_xs("MCB")
    for device in places:
        for x in gate_xs(device):
            gate_contact(drawer, n_side, x, top_of(device), False, centre=sense.gate_row)
    line = (sense.gate_row - METAL_PAD, sense.gate_row + METAL_PAD)

    # OUT: the gate line reaches the first drain column of MDC, whose drains join on Metal2
    out_drains = columns("MDC", 0)
    drawer.box(n_side, "Metal1", out_gates[0] - 130, line[0], out_drains[0] + 80, line[1])
    drawer.box(n_side, "Metal1", out_drains[0] - 80, top_of("MDC") - 10, out_drains[0] + 80, line[1])
    join(out_drains, sense.join_high)
    pins.append(("OUT", "Metal1", db.Box(out_gates[-1] - 130, line[0], out_gates[-1] + 130, line[1])))

    # DMID: the drains of MD and the sources of MDC
    join(columns("MD", 1) + columns("MDC", 1), sense.join_low)

    # CBIAS: the gate line of MDC and MCB, the drains of MCB, and a riser to the strap of MP's drains
    drawer.box(n_side, "Metal1", bias_gates[0] - 130, line[0], bias_gates[-1] + 130, line[1])
    for x in columns("MCB", 1):
        drawer.box(n_side, "Metal1", x - 80, top_of("MCB") - 10, x + 80, line[1])
    pad(n_side, sense.bias_riser, sense.gate_row)
    bar = sense.bar(1)
    bar_middle = (bar[0] + bar[1]) // 2
    rise(sense.bias_riser, sense.gate_row, bar_middle)
    strap_x = (sense.drain_strap[0] + sense.drain_strap[1]) // 2
    pad(top, strap_x, bar_middle)
    drawer.box(top, "Metal2", strap_x - VIA_END, bar_middle - JOIN, sense.bias_riser + VIA_END, bar_middle + JOIN)

    # PBIAS: the drains of MC and the sources of MCB rise to a Metal1 line from the bias strap
    gate = sense.gate(0)
    bias_line = (gate[0] + gate[1]) // 2
    risers = [columns("MC", 1)[0], columns("MCB", 0)[0]]
    join(columns("MC", 1), sense.join_high)
    join(columns("MCB", 0), sense.join_high)
    drawer.box(top, "Metal1", sense.strap[0], bias_line - COLUMN_PAD[1], risers[-1] + COLUMN_PAD[0],
               bias_line + COLUMN_PAD[1])
    for x in risers:
        rise(x, sense.join_high, bias_line)
        drawer.via1(top, x, bias_line)

    # Replica: two tiles in series, their gates on VDD
    tile_width = nm(cell["tile"]["w"])
    replica_x, second_x = sense.replica_x, sense.second_x
    for x in (replica_x, second_x):
        drawer.place(n_side, tile_cell, x, sense.n_row)
    gates = [gate_contact(drawer, n_side, x + 340 + nm(cell["tile"]["l"]) // 2, sense.n_row + tile_width, False)
             for x in (replica_x, second_x)]
    drawer.box(n_side, "Metal1", replica_x + 405 - 80, gates[0] - METAL_PAD, second_x + 405 + 80, gates[0] + METAL_PAD)
    vdd_x = (replica_x + 810 + second_x) // 2
    drawer.via1(n_side, vdd_x, gates[0])
    drawer.box(top, "Metal2", vdd_x - 105, gates[0] - VIA_END, vdd_x + 105, sense.tap + TAP // 2 + VIA_END)
    drawer.via1(top, vdd_x, sense.tap + TAP // 2)
    middle = sense.n_row + tile_width // 2
    drawer.box(n_side, "Metal1", replica_x + 580, middle - 100, second_x + 230, middle + 100)
    drawer.name_net(top, "RMID", "Metal1", db.Box(replica_x + 810, middle - 100, second_x, middle + 100))
    drawer.box(n_side, "Metal1", second_x + 580, RING_BOTTOM, second_x + 740, sense.n_row + 10)
    drawer.box(n_side, "Metal1", replica_x + 40, sense.n_row, replica_x + 260, sense.n_row + tile_width)
    pins.append(("IN", "Metal1", db.Box(replica_x + 40, sense.n_row, replica_x + 260, sense.n_row + tile_width)))

    # Name the inner nets that the benches read or set
    for net, (layer, box) in sense.labels().items():
        drawer.name_net(top, net, layer, box)

    # Ring around every nMOS, and the n-well over every pMOS
    inner = db.Box(-CLEARANCE + tile.left, sense.ring_inner_bottom, second_x + 810 + CLEARANCE, sense.ring_inner_top)
    rings.draw_ring(drawer, n_side, inner, "ptap")
    drawer.place(top, n_side, 0, 0)
    pins.append(("VSS", "Metal1", db.Box(inner.left - rings.WIDTH, RING_BOTTOM, inner.right + rings.WIDTH,
                                         RING_BOTTOM + rings.WIDTH)))
    drawer.box(top, "NWell", LEFT_STRAP[0] - 400, sense.well_bottom, right_edge + 1200, sense.well_top)

    # Boundary around all that is drawn
    extent = drawer.bbox(top)
    boundary = drawer.box(top, "prBoundary", snap(extent.left - 300), 0, snap(extent.right + 300), sense.top)
    return draw.Drawn(top, boundary, pins)
