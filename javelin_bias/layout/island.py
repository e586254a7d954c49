"""Row of devices in its own guard ring"""

import klayout.db as db

from javelin_bias.layout import draw, rings
from javelin_bias.layout.row import TRACK, draw_row
from javelin_bias.layout.draw import snap

CLEARANCE = 500
NWELL_OVER_RING = 300
MARGIN = draw.NWELL_APART // 2
PIN_LENGTH = 600


class Island:
    """A drawn island: its cell, boundary and the track ends at its left edge."""

    def __init__(self, cell, boundary, tracks):
        self.cell = cell
        self.boundary = boundary
        self.tracks = tracks


def draw_island(drawer, name, row):
    """Draw a row inside a ring on its well net, with a boundary for abutment."""
    cell = drawer.cell(name)
    geometry = draw_row(drawer, cell, row)

    # Enclose the row in its ring
    content = drawer.bbox(cell)
    content = db.Box(geometry.left, content.bottom, geometry.right, content.top)
    inner = content.enlarged(CLEARANCE, CLEARANCE)
    probe = db.Region(cell.begin_shapes_rec(drawer.layer["NWell"])).bbox()
    if not probe.empty():
        inner += probe.enlarged(CLEARANCE - 200, CLEARANCE - 200)
    outer = rings.draw_ring(drawer, cell, inner, row["tap"])

    if row["tap"] == "ntap":
        well = outer.enlarged(NWELL_OVER_RING, NWELL_OVER_RING)
        drawer.box(cell, "NWell", well.left, well.bottom, well.right, well.top)
        extent = well
    else:
        extent = outer.enlarged(rings.PSD_OVER, rings.PSD_OVER)
    boundary = extent.enlarged(MARGIN, MARGIN)
    drawer.box(cell, "prBoundary", boundary.left, boundary.bottom, boundary.right, boundary.top)

    # Run every track out to the left edge, the well net onto the ring
    tracks = dict(geometry.tracks)
    if geometry.gate_track is not None:
        tracks[row["gate"]] = geometry.gate_track
    ring_x = outer.left + rings.WIDTH // 2
    for net, centre in tracks.items():
        drawer.box(cell, "Metal2", boundary.left, centre - TRACK // 2, geometry.track_left + TRACK,
                   centre + TRACK // 2)
    drawer.via1(cell, ring_x, geometry.tracks[row["well"]])
    return Island(cell, boundary, tracks)


def label_tracks(drawer, cell, island, dx=0, suffix=""):
    """Label each track end at the island's left edge as a port."""
    for net, centre in island.tracks.items():
        left = island.boundary.left + dx
        box = db.Box(left, centre - TRACK // 2, left + PIN_LENGTH, centre + TRACK // 2)
        drawer.label(cell, net + suffix, "Metal2", box)


def island_cell(drawer, name, row):
    island = draw_island(drawer, name, row)
    label_tracks(drawer, island.cell, island)
    return island.cell


def abut_cell(drawer, name, base, row):
    """Two copies of an island side by side, boundary on boundary."""
    top = drawer.cell(name)
    island = draw_island(drawer, base, row)
    width = island.boundary.width()
    for copy in (1, 2):
        dx = (copy - 1) * width
        top.insert(db.CellInstArray(island.cell.cell_index(), db.Trans(dx, 0)))
        label_tracks(drawer, top, island, dx, suffix=f"_{copy}")
    return top
