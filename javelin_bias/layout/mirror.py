"""Body-driven mirror block"""

import klayout.db as db

from javelin_bias.layout import channel, draw, rings
from javelin_bias.layout.island import PIN_LENGTH, draw_island, label_wires


def draw_mirror(drawer, name, cell_description):
    """Stack the islands, wire them in a channel at the left and ring the block."""
    top = drawer.cell(name)
    ports = cell_description["ports"]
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
    for island, _, dy in placed:
        for net, heights in island.ends(dy=dy).items():
            ends.setdefault(net, []).extend(heights)
    missing = [port for port in ports if port not in ends]
    if missing:
        raise draw.BuildError(f"{name}: no track for ports {', '.join(missing)}")
    order = [net for net in ports if net in ends] + sorted(net for net in ends if net not in ports)
    wires, left_edge = channel.draw_channel(drawer, top, ends, 0, order)

    # Ring channel and islands, VSS wire down onto the ring
    right_edge = max(island.boundary.width() for island in islands)
    outer = rings.draw_ring(drawer, top, db.Box(left_edge, y_top, right_edge, 0), "ptap")
    channel.draw_wires(drawer, top, wires, low={"VSS": outer.bottom})
    label_wires(drawer, top, {net: wires[net] for net in ports})

    # Name the inner nets, so that testbenches can probe them on any layout
    for net, (x, _, high) in wires.items():
        if net not in ports:
            drawer.name_net(top, net, "Metal1", db.Box(x - channel.WIRE // 2, high - PIN_LENGTH,
                                                       x + channel.WIRE // 2, high))

    boundary = outer.enlarged(rings.PSD_OVER, rings.PSD_OVER)
    drawer.box(top, "prBoundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    return top
