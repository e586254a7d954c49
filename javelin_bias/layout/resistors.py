"""Row of rppd units in a ptap ring"""

import klayout.db as db

from javelin_bias.layout import draw, rings
from javelin_bias.layout.draw import BuildError, nm, snap

# Rule values in nm
EXT_TO_PSD = 310
PSD_SPACE = 310
VIA1_M_ENDCAP = 50

# Poly space between units. Up to 360 nm the pSD and SalBlock of neighbours overlap and merge;
# wider gaps up to 820 nm would part them by less than pSD.b or Sal.b.
UNIT_GAP = 300

# Ring clear of the PCells' EXTBlock by EXT.c, counted from the ring's diffusion
RING_CLEARANCE = EXT_TO_PSD + rings.PSD_OVER

# Wiring clear of the ring, over the 220 nm that M1.e asks beside the 360 nm ring
ROUTE_CLEARANCE = 300

# Own drawing
STUB = 300
TRACK = 300
TRACK_PITCH = 600
TRACK_GAP = 400
RISER = 300
PIN_LENGTH = 600

# Margin beyond the ring's pSD, over half of PSD_SPACE so that abutted copies keep pSD.b
MARGIN = 200


class Pad:
    """One end of a placed unit: its net, Metal1 box and the side of the row it lies on."""

    def __init__(self, net, box, side):
        self.net = net
        self.box = box
        self.side = side


def unit_params(cell):
    """PCell parameters of one unit; a bent unit keeps the description's l as its PCell's l."""
    return {"w": draw.um(nm(cell["w"])), "l": draw.um(nm(cell["l"])), "b": str(int(cell["bends"]))}


def check_variant(drawer, name, variant):
    """Stop when the PCell does not draw a unit with two contacted ends.

    Returns the two end pads, the lower first or, with both ends on one
    side, the left one first, and the poly extent.
    """
    poly = variant.bbox_per_layer(drawer.layer["GatPoly"])
    if poly.empty():
        raise BuildError(f"{name}: PCell {variant.name} draws no GatPoly")
    contacts = db.Region(variant.begin_shapes_rec(drawer.layer["Cont"])).merged()
    pads = [polygon.bbox() for polygon in
            db.Region(variant.begin_shapes_rec(drawer.layer["Metal1"])).merged().each()]
    if len(pads) != 2 or contacts.count() < 2:
        raise BuildError(f"{name}: PCell {variant.name} draws {len(pads)} Metal1 ends and "
                         f"{contacts.count()} contacts, 2 and at least 2 expected")

    # Order by side, not by height: from 3 bends on the PCell draws its right end 10 to 20 nm lower
    pads.sort(key=lambda box: (box.center().y > poly.center().y, box.left))
    return pads, poly


def orientations(units, bends):
    """Mirror flags of the left dummy, the units and the right dummy, so that each joint is one strap.

    With an even number of bends the first end (PLUS, the description's
    bottom) lies at the bottom and the other at the top, and nothing is
    mirrored. With an odd number both ends lie at the bottom, PLUS at the
    left, and a unit is mirrored when that puts more of its ends next to an
    end of the same net on a neighbour, so the units alternate. Each dummy
    is mirrored against its neighbour as well. From 3 bends on the PCell
    draws its right end lower, and two unlike ends side by side leave a
    step in the merged SalBlock closer than Sal.d to the next contact head.
    """
    if bends % 2 == 0:
        return [False] * (len(units) + 2)
    flags = []
    previous = None
    for index, unit in enumerate(units):
        following = units[index + 1] if index + 1 < len(units) else {"top": None, "bottom": None}
        shared = (following["top"], following["bottom"])

        def score(left, right):
            return (left == previous) + (right in shared)

        mirror = score(unit["top"], unit["bottom"]) > score(unit["bottom"], unit["top"])
        flags.append(mirror)
        previous = unit["bottom"] if mirror else unit["top"]
    return [not flags[0]] + flags + [not flags[-1]]


def dummy_ends(dummy, ground, ground_first):
    """Nets of a dummy's first and second end, with ground on the end that is strapped to the ring."""
    open_end = dummy["top"] if dummy["bottom"] == ground else dummy["bottom"]
    return (ground, open_end) if ground_first else (open_end, ground)


def place_units(drawer, cell, variant, pads, poly, nets, flags):
    """Place one variant per unit left to right and return the pads with their nets."""
    pitch = poly.width() + UNIT_GAP
    placed = []
    for index, ((bottom, top), mirror) in enumerate(zip(nets, flags)):
        left = index * pitch
        if mirror:
            trans = db.Trans(db.Trans.M90, left + poly.right + poly.left, 0)
        else:
            trans = db.Trans(left, 0)
        cell.insert(db.CellInstArray(variant.cell_index(), trans))
        for net, box in ((bottom, pads[0]), (top, pads[1])):
            moved = box.transformed(trans)
            side = "top" if moved.center().y > poly.center().y else "bottom"
            placed.append(Pad(net, moved, side))
    return placed


def strap_neighbours(drawer, cell, pads):
    """Strap adjacent ends of one net on Metal1 and return the groups of each side, left to right."""
    groups = {"top": [], "bottom": []}
    for side in groups:
        row = sorted((pad for pad in pads if pad.side == side), key=lambda pad: pad.box.left)
        for pad in row:
            if groups[side] and groups[side][-1][-1].net == pad.net:
                last = groups[side][-1][-1].box
                drawer.box(cell, "Metal1", last.left, max(last.bottom, pad.box.bottom), pad.box.right,
                           min(last.top, pad.box.top))
                groups[side][-1].append(pad)
            else:
                groups[side].append([pad])
    return groups


def via_on(drawer, cell, pad):
    """Via1 at the middle of a pad; returns its centre."""
    centre = pad.box.center()
    x, y = snap(centre.x), snap(centre.y)
    drawer.via1(cell, x, y)
    return x, y


def route(drawer, cell, name, groups, extent, signals):
    """Wire each side's signal nets, the ports but ground.

    A net with one group per side gets a Metal2 stub out of the ring. Where
    a net has several groups on a side, every signal net of that side gets a
    Metal2 track beyond the units instead, reached by Metal1 risers, and
    takes its pin on the track. Returns the stubs, as (net, side, x, y of the
    via), and the pins on tracks.
    """
    stubs = []
    pins = []
    sides = {}
    for side, row in groups.items():
        for group in row:
            if group[0].net in signals:
                sides.setdefault(group[0].net, set()).add(side)
    both = sorted(net for net, found in sides.items() if len(found) > 1)
    if both:
        raise BuildError(f"{name}: nets {', '.join(both)} have ends on both sides of the row")

    for side, row in groups.items():
        signal = [group for group in row if group[0].net in signals]
        nets = []
        for group in signal:
            if group[0].net not in nets:
                nets.append(group[0].net)
        if len(nets) == len(signal):
            for group in signal:
                x, y = via_on(drawer, cell, group[0])
                stubs.append((group[0].net, side, x, y))
            continue

        # Join the groups of each net on its own track
        outward = 1 if side == "top" else -1
        edge = extent.top if side == "top" else extent.bottom
        for index, net in enumerate(nets):
            centre = snap(edge + outward * (TRACK_GAP + TRACK // 2 + index * TRACK_PITCH))
            xs = []
            for group in signal:
                if group[0].net != net:
                    continue
                pad = group[0].box
                x = snap(pad.center().x)
                reach = centre + outward * (draw.VIA1 // 2 + VIA1_M_ENDCAP)
                inner = pad.bottom if side == "top" else pad.top
                drawer.box(cell, "Metal1", x - RISER // 2, inner, x + RISER // 2, reach)
                drawer.via1(cell, x, centre)
                xs.append(x)
            # Run the track at least one pin long, since a net of one group would
            # otherwise get a track of one via, short of M2.d and of its own label
            reach = draw.VIA1 // 2 + VIA1_M_ENDCAP
            start = min(xs) - reach
            end = max(max(xs) + reach, start + PIN_LENGTH)
            track = drawer.box(cell, "Metal2", start, centre - TRACK // 2, end, centre + TRACK // 2)
            pins.append((net, "Metal2", db.Box(track.left, track.bottom, track.left + PIN_LENGTH, track.top)))
    return stubs, pins


def tie_dummies(drawer, cell, groups, outer, ground):
    """Strap the ground groups at the row's ends onto the ring's sides."""
    for row in groups.values():
        if not row:
            continue
        for group, ring_x in ((row[0], outer.left + rings.WIDTH // 2), (row[-1], outer.right - rings.WIDTH // 2)):
            if group[0].net != ground:
                continue
            first, last = group[0].box, group[-1].box
            bottom, top = max(first.bottom, last.bottom), min(first.top, last.top)
            drawer.box(cell, "Metal1", min(ring_x, first.left), bottom, max(ring_x, last.right), top)
    inner_groups = [group for row in groups.values() for group in row[1:-1] if group[0].net == ground]
    if inner_groups:
        raise BuildError(f"{cell.name}: a {ground} end lies inside the row, away from the ring")


def draw_resistors(drawer, name, cell):
    """Draw rppd units in a row between two dummies, joined as the description says, in a ptap ring."""
    if cell["tap"] != "ptap":
        raise BuildError(f"{name}: a resistor row ties the substrate, tap '{cell['tap']}' is not drawn")
    top = drawer.cell(name)
    ground = cell["dummy"]
    variant = drawer.pcell(cell["pcell"], unit_params(cell))
    pads, poly = check_variant(drawer, name, variant)

    # Place units between the dummies, each dummy tied at the end next to the ring
    flags = orientations(cell["units"], int(cell["bends"]))
    left, right = cell["dummies"]
    nets = ([dummy_ends(left, ground, not flags[0])] + [(unit["bottom"], unit["top"]) for unit in cell["units"]]
            + [dummy_ends(right, ground, flags[-1])])
    placed = place_units(drawer, top, variant, pads, poly, nets, flags)
    extent = drawer.bbox(top)

    # Join ends and wire the signal nets
    groups = strap_neighbours(drawer, top, placed)
    signals = set(cell["ports"]) - {ground}
    stubs, pins = route(drawer, top, name, groups, extent, signals)

    # Ring the row, clear of the PCells and of the wiring
    inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    wiring = db.Region(top.begin_shapes_rec(drawer.layer["Metal1"]))
    if not wiring.is_empty():
        inner += wiring.bbox().enlarged(ROUTE_CLEARANCE, ROUTE_CLEARANCE)
    tracks = db.Region(top.begin_shapes_rec(drawer.layer["Metal2"]))
    if not tracks.is_empty():
        inner += tracks.bbox().enlarged(ROUTE_CLEARANCE, ROUTE_CLEARANCE)
    outer = rings.draw_ring(drawer, top, inner, cell["tap"])
    tie_dummies(drawer, top, groups, outer, ground)
    boundary = outer.enlarged(rings.PSD_OVER + MARGIN, rings.PSD_OVER + MARGIN)

    # Run a stub from each single-group net out to the boundary
    for net, side, x, y in stubs:
        reach = draw.VIA1 // 2 + VIA1_M_ENDCAP
        if side == "top":
            box = drawer.box(top, "Metal2", x - STUB // 2, y - reach, x + STUB // 2, boundary.top)
            pins.append((net, "Metal2", db.Box(box.left, box.top - PIN_LENGTH, box.right, box.top)))
        else:
            box = drawer.box(top, "Metal2", x - STUB // 2, boundary.bottom, x + STUB // 2, y + reach)
            pins.append((net, "Metal2", db.Box(box.left, box.bottom, box.right, box.bottom + PIN_LENGTH)))

    # Pin ground on the ring's left side
    middle = snap(outer.center().y)
    pins.append((ground, "Metal1", db.Box(outer.left, middle - PIN_LENGTH // 2, outer.left + rings.WIDTH,
                                         middle + PIN_LENGTH // 2)))

    drawer.box(top, "prBoundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    return draw.Drawn(top, boundary, pins)
