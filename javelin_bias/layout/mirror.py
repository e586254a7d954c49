"""Body-driven mirror block"""

import klayout.db as db

from javelin_bias.layout import draw, rings
from javelin_bias.layout.island import draw_island
from javelin_bias.layout.row import TRACK

WIRE = 300
WIRE_PITCH = 600
CHANNEL_GAP = 600
PIN_LENGTH = 600


def draw_mirror(drawer, name, cell_description):
    """Stack the islands, wire them in a channel at the left and ring the block."""
    top = drawer.cell(name)
    islands = [draw_island(drawer, f"{name}_{row['name']}", row) for row in cell_description["rows"]]

    # Stack islands boundary on boundary, top down
    placed = []
    y_top = 0
    for island in islands:
        dy = y_top - island.boundary.top
        dx = -island.boundary.left
        top.insert(db.CellInstArray(island.cell.cell_index(), db.Trans(dx, dy)))
        placed.append((island, dx, dy))
        y_top = island.boundary.bottom + dy

    # Collect track ends by net
    ends = {}
    for island, dx, dy in placed:
        for net, centre in island.tracks.items():
            ends.setdefault(net, []).append(centre + dy)
    order = [net for net in cell_description["ports"] if net in ends]
    order += sorted(net for net in ends if net not in order)
    wire_x = {net: -CHANNEL_GAP - WIRE // 2 - index * WIRE_PITCH for index, net in enumerate(order)}

    # Run each track to its wire in the channel
    for net, ys in ends.items():
        x = wire_x[net]
        for y in ys:
            drawer.box(top, "Metal2", x - WIRE // 2, y - TRACK // 2, 0, y + TRACK // 2)
            drawer.via1(top, x, y)

    # Outer ring around channel and islands
    left_edge = min(wire_x.values()) - WIRE // 2 - CHANNEL_GAP
    right_edge = max(island.boundary.width() for island in islands)
    inner = db.Box(left_edge, y_top, right_edge, 0)
    outer = rings.draw_ring(drawer, top, inner, "ptap")

    # Draw the channel wires, VSS down onto the ring
    for net, ys in ends.items():
        x = wire_x[net]
        low, high = min(ys) - WIRE, max(ys) + WIRE
        if net == "VSS":
            low = outer.bottom
        drawer.box(top, "Metal1", x - WIRE // 2, low, x + WIRE // 2, high)
        if net in cell_description["ports"]:
            pin = db.Box(x - WIRE // 2, high - PIN_LENGTH, x + WIRE // 2, high)
            drawer.label(top, net, "Metal1", pin)

    boundary = outer.enlarged(rings.PSD_OVER, rings.PSD_OVER)
    drawer.box(top, "prBoundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    missing = [port for port in cell_description["ports"] if port not in ends]
    if missing:
        raise draw.BuildError(f"{name}: no track for ports {', '.join(missing)}")
    return top
