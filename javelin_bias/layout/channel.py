"""Routing channel of vertical Metal1 wires"""

from javelin_bias.layout.row import TRACK

WIRE = 300
WIRE_PITCH = 600
GAP = 600


def draw_channel(drawer, cell, ends, right_x, order):
    """Join the track ends of each net with one vertical wire left of right_x.

    ends maps a net to the heights of its Metal2 tracks, which reach right_x.
    Returns {net: (x, low, high)} of the wires and the channel's left edge.
    """
    wires = {}
    for index, net in enumerate(order):
        x = right_x - GAP - WIRE // 2 - index * WIRE_PITCH
        heights = ends[net]
        for y in heights:
            drawer.box(cell, "Metal2", x - WIRE // 2, y - TRACK // 2, right_x, y + TRACK // 2)
            drawer.via1(cell, x, y)
        low, high = min(heights) - WIRE, max(heights) + WIRE
        wires[net] = (x, low, high)
    left = right_x - GAP - len(order) * WIRE_PITCH - GAP
    return wires, left


def draw_wires(drawer, cell, wires, low=None):
    """Draw the wires, each down to low where given."""
    for net, (x, bottom, top) in wires.items():
        bottom = low.get(net, bottom) if low else bottom
        drawer.box(cell, "Metal1", x - WIRE // 2, bottom, x + WIRE // 2, top)
