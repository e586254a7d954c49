"""Rows of devices in their own guard ring"""

import klayout.db as db

from javelin_bias.layout import channel, draw, rings
from javelin_bias.layout.row import TRACK, draw_row, head

CLEARANCE = 500
LINE_GAP = 600
NWELL_OVER_RING = 300
MARGIN = draw.NWELL_APART // 2
PIN_LENGTH = 600

# Thick oxide to the ring's taps (TGO.b)
TGO_TO_TAP = 270


class Island:
    """A drawn island: its cell, boundary and the track ends at its left edge."""

    def __init__(self, cell, boundary, tracks):
        self.cell = cell
        self.boundary = boundary
        self.tracks = tracks
        self.wires = {}

    def ends(self, dy=0):
        """Track heights by net, moved by dy."""
        found = {}
        for net, y in self.tracks:
            found.setdefault(net, []).append(y + dy)
        return found


def draw_island(drawer, name, row, ports=None):
    """Draw the lines of a row inside a ring on its well net.

    With ports, a channel at the left joins the tracks of each net and
    carries the port labels; without, the level above wires the tracks.
    """
    cell = drawer.cell(name)
    width = draw.nm(row["w"])
    lines = []
    top = 0
    for fingers in row["lines"]:
        geometry = draw_row(drawer, cell, row, fingers, 0, top - width - head(row))
        lines.append(geometry)
        top = geometry.bottom - LINE_GAP

    # Cover the lines with one thick oxide box. The PCells' own boxes on neighbouring lines
    # would stand closer than TGO.e allows.
    oxide = db.Region(cell.begin_shapes_rec(drawer.layer["ThickGateOx"])).bbox()
    if not oxide.empty():
        drawer.box(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # Enclose the lines in their ring
    content = drawer.bbox(cell)
    content = db.Box(min(line.left for line in lines), content.bottom, max(line.right for line in lines), content.top)
    inner = content.enlarged(CLEARANCE, CLEARANCE)
    wells = db.Region(cell.begin_shapes_rec(drawer.layer["NWell"])).bbox()
    if not wells.empty():
        inner += wells.enlarged(CLEARANCE - 200, CLEARANCE - 200)
    if not oxide.empty():
        inner += oxide.enlarged(TGO_TO_TAP, TGO_TO_TAP)
    outer = rings.draw_ring(drawer, cell, inner, row["tap"])
    if row["tap"] == "ntap":
        well = outer.enlarged(NWELL_OVER_RING, NWELL_OVER_RING)
        drawer.box(cell, "NWell", well.left, well.bottom, well.right, well.top)
        extent = well
    else:
        extent = outer.enlarged(rings.PSD_OVER, rings.PSD_OVER)
    boundary = extent.enlarged(MARGIN, MARGIN)

    # Run every track out to the left edge, the well net onto the ring
    tracks = []
    ring_x = outer.left + rings.WIDTH // 2
    for line in lines:
        found = dict(line.tracks)
        found.update(line.gate_tracks)
        for net, centre in found.items():
            drawer.box(cell, "Metal2", boundary.left, centre - TRACK // 2, line.track_left + TRACK,
                       centre + TRACK // 2)
            tracks.append((net, centre))
        drawer.via1(cell, ring_x, line.tracks[row["well"]])
    island = Island(cell, boundary, tracks)

    if ports is not None:
        ends = island.ends()
        order = [net for net in ports if net in ends]
        wires, left = channel.draw_channel(drawer, cell, ends, boundary.left, order)
        channel.draw_wires(drawer, cell, wires)
        island.wires = wires
        island.boundary = db.Box(left, boundary.bottom, boundary.right, boundary.top)
    drawer.box(cell, "prBoundary", island.boundary.left, island.boundary.bottom, island.boundary.right,
               island.boundary.top)
    return island


def label_wires(drawer, cell, wires, dx=0, suffix="", shared=()):
    """Label the top of each channel wire as a port; shared nets keep their name."""
    for net, (x, low, high) in wires.items():
        box = db.Box(x - channel.WIRE // 2 + dx, high - PIN_LENGTH, x + channel.WIRE // 2 + dx, high)
        drawer.label(cell, net if net in shared else net + suffix, "Metal1", box)


def island_cell(drawer, name, row, ports):
    island = draw_island(drawer, name, row, ports)
    label_wires(drawer, island.cell, island.wires)
    return island.cell


def abut_cell(drawer, name, base, row, ports, shared=()):
    """Two copies of an island side by side, boundary on boundary."""
    top = drawer.cell(name)
    island = draw_island(drawer, base, row, ports)
    width = island.boundary.width()
    for copy in (1, 2):
        dx = (copy - 1) * width
        top.insert(db.CellInstArray(island.cell.cell_index(), db.Trans(dx, 0)))
        label_wires(drawer, top, island.wires, dx, suffix=f"_{copy}", shared=shared)
    return top
