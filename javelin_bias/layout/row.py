"""Device row with gate ties, tracks and end dummies"""

from javelin_bias.layout import draw
from javelin_bias.layout.draw import BuildError, nm, snap

# Finger geometry of the kit PCell at ng = 1, in nm
COLUMN = 300
GATE_GAP = 40
GATE_OFFSET = COLUMN + GATE_GAP
POLY_OVERHANG = 180
WELL_OVERHANG = 310

# Own drawing, in nm
DUMMY_GAP = 300
BREAK_GAP = 300
STRIP = 210
TRACK = 300
TRACK_PITCH = 600
BAR_BOTTOM = 150
BAR_TOP = 500
GATE_M1_BOTTOM = 195
GATE_M1_TOP = 455
GATE_TRACK_BOTTOM = 175
GATE_TRACK_TOP = 475

# Metal1 of a run of split gates, in nm. It reaches past the end contacts far
# enough to hold a via with 50 nm to spare (V1.c1) and no further, so that the
# strips of neighbouring runs keep M1.b down to the least gate length. Its top
# is raised so that a run of one finger still has the M1.d area.
RUN_M1_END = 145
RUN_M1_TOP = 510


class Row:
    """Geometry of a drawn row, in the coordinates of its cell."""

    def __init__(self):
        self.tracks = {}
        self.gate_track = None
        self.gate_tracks = {}
        self.columns = []
        self.left = self.right = self.bottom = self.top = 0
        self.track_left = self.track_right = 0


def gate_nets(row):
    """Gate nets of a row, in the order of their tracks from the fingers up."""
    if row["gate"] is not None:
        return [row["gate"]]
    return sorted({device["g"] for device in row["devices"].values()})


def head(row):
    """Height of a row's drawing above its fingers."""
    if row["gate"] is not None:
        return BAR_TOP
    return max(BAR_TOP, RUN_M1_TOP, GATE_TRACK_TOP + (len(gate_nets(row)) - 1) * TRACK_PITCH)


def finger_params(row, width):
    return {"w": draw.um(width), "l": draw.um(nm(row["l"])), "ng": "1", "model": row["model"]}


def check_pcell(drawer, variant, width, length):
    """Stop when the PCell does not draw the finger the row is built on."""
    box = variant.bbox_per_layer(drawer.layer["Activ"])
    expected = (0, 0, length + 2 * (COLUMN + GATE_GAP), width)
    if (box.left, box.bottom, box.right, box.top) != expected:
        raise BuildError(f"PCell {variant.name} draws Activ {box}, expected {expected}")


def finger_widths(row):
    """Finger width of every device of a row and of its dummies, in nm.

    A device may give its own width. It must not be wider than the row's,
    which sets the dummies, the gate ties above the fingers and the island.
    """
    width = nm(row["w"])
    widths = {"dummy": width}
    for name, device in row["devices"].items():
        widths[name] = nm(device.get("w", row["w"]))
        if not 0 < widths[name] <= width:
            raise BuildError(f"{row['name']}: {name} has fingers of {widths[name]} nm, "
                             f"outside 1 to {width} nm, the row's width")
    return widths


def draw_row(drawer, cell, row, fingers, x0=0, y0=0):
    """Draw one line of fingers with a dummy at each end into cell.

    Fingers narrower than the row's width are drawn with their tops level
    with the rest, so that the gate ties above reach them, and a diffusion
    break parts fingers of unequal width.
    """
    width = nm(row["w"])
    length = nm(row["l"])
    pitch = length + 2 * GATE_GAP + COLUMN
    span = pitch + COLUMN
    widths = finger_widths(row)
    variants = {}
    for finger_width in sorted(set(widths.values())):
        variants[finger_width] = drawer.pcell(row["pcell"], finger_params(row, finger_width))
        check_pcell(drawer, variants[finger_width], finger_width, length)
    geometry = Row()

    # Place fingers
    placed = []
    x = x0
    placed.append(("dummy", x, row["well"], row["well"]))
    x += span + DUMMY_GAP
    previous = None
    for name, left, right in fingers:
        if previous is not None:
            shared = previous[1] == left and widths[previous[0]] == widths[name]
            x += pitch if shared else span + BREAK_GAP
        placed.append((name, x, left, right))
        previous = (name, right)
    x += span + DUMMY_GAP
    placed.append(("dummy", x, row["well"], row["well"]))
    for name, left_x, _, _ in placed:
        drawer.place(cell, variants[widths[name]], left_x, y0 + width - widths[name])

    # Collect columns by position
    columns = {}
    for name, left_x, left, right in placed:
        for column_x, net in ((left_x, left), (left_x + pitch, right)):
            if column_x in columns and columns[column_x][0] != net:
                raise BuildError(f"{row['name']}: column at {column_x} nm is both {columns[column_x][0]} and {net}")
            columns[column_x] = (net, name == "dummy")
    geometry.columns = sorted((column_x + COLUMN // 2, net, dummy) for column_x, (net, dummy) in columns.items())

    # Lay out tracks over the fingers where they fit, else below
    nets = row["tracks"]
    inside = len(nets) * TRACK_PITCH <= width
    for index, net in enumerate(nets):
        if inside:
            centre = y0 + TRACK_PITCH // 2 + index * TRACK_PITCH
        else:
            centre = y0 - POLY_OVERHANG - TRACK_PITCH // 2 - index * TRACK_PITCH
        geometry.tracks[net] = snap(centre)

    track_left = x0 - TRACK_PITCH
    track_right = x + span + 100
    for net, centre in geometry.tracks.items():
        drawer.box(cell, "Metal2", track_left, centre - TRACK // 2, track_right, centre + TRACK // 2)

    # Strap each column down to its track
    for centre_x, net, dummy in geometry.columns:
        track_y = geometry.tracks[net]
        bottom = min(y0, track_y - draw.VIA1 // 2 - 60)
        top = y0 + width
        drawer.box(cell, "Metal1", centre_x - STRIP // 2, bottom, centre_x + STRIP // 2, top)
        drawer.via1(cell, centre_x, track_y)

    # Tie the active gates
    if row["gate"] is None:
        tie_split_gates(drawer, cell, row, placed, geometry, y0, track_left)
    else:
        tie_shared_gate(drawer, cell, row, placed, geometry, y0, track_left)

    # Tie each dummy gate to its outer column
    contact_y = y0 + width + (BAR_BOTTOM + BAR_TOP) // 2
    for side, (name, left_x, _, _) in (("left", placed[0]), ("right", placed[-1])):
        centre_x = left_x + GATE_OFFSET + length // 2
        pad = max(length, draw.CONT + 2 * draw.CONT_IN_POLY)
        drawer.box(cell, "GatPoly", snap(centre_x - pad // 2), y0 + width + BAR_BOTTOM,
                   snap(centre_x - pad // 2) + pad, y0 + width + BAR_TOP)
        left = drawer.contact(cell, centre_x, contact_y).left
        outer_x = left_x + COLUMN // 2 if side == "left" else left_x + pitch + COLUMN // 2
        drawer.box(cell, "Metal1", min(outer_x - STRIP // 2, left - 50), y0 + width + GATE_M1_BOTTOM,
                   max(outer_x + STRIP // 2, left + draw.CONT + 50), y0 + width + GATE_M1_TOP)
        drawer.box(cell, "Metal1", outer_x - STRIP // 2, y0 + width - 10, outer_x + STRIP // 2,
                   y0 + width + GATE_M1_TOP)

    geometry.left = x0
    geometry.right = x + span
    lowest = min(geometry.tracks.values()) - TRACK // 2
    geometry.bottom = min(y0 - WELL_OVERHANG, lowest)
    geometry.top = y0 + width + head(row)
    geometry.track_left = track_left
    geometry.track_right = track_right
    return geometry


def spaced(centres):
    """Gate centres that leave room for a contact after the one kept before."""
    kept = []
    for centre_x in centres:
        if not kept or centre_x - kept[-1] >= draw.CONT + draw.CONT_SPACE:
            kept.append(centre_x)
    return kept


def tie_shared_gate(drawer, cell, row, placed, geometry, y0, track_left):
    """Tie the gates of every active finger with one poly bar."""
    width = nm(row["w"])
    length = nm(row["l"])

    # Tie the gates of active fingers with a poly bar
    active = [(left_x, name) for name, left_x, _, _ in placed if name != "dummy"]
    gate_left = active[0][0] + GATE_OFFSET
    gate_right = active[-1][0] + GATE_OFFSET + length
    reach = max(0, (draw.CONT // 2 + draw.CONT_IN_POLY) - length // 2)
    bar_left, bar_right = snap(gate_left - reach), snap(gate_right + reach)
    drawer.box(cell, "GatPoly", bar_left, y0 + width + BAR_BOTTOM, bar_right, y0 + width + BAR_TOP)
    contact_y = y0 + width + (BAR_BOTTOM + BAR_TOP) // 2
    kept = spaced([left_x + GATE_OFFSET + length // 2 for left_x, _ in active])
    for centre_x in kept:
        drawer.contact(cell, centre_x, contact_y)
    strip_left = snap(kept[0] - draw.CONT // 2 - 100)
    strip_right = snap(kept[-1] + draw.CONT // 2 + 100)

    # Join diode drains to the gate strip, else give the gate a track
    diode = [centre_x for centre_x, net, dummy in geometry.columns if net == row["gate"] and not dummy]
    for centre_x in diode:
        drawer.box(cell, "Metal1", centre_x - STRIP // 2, y0 + width - 10, centre_x + STRIP // 2,
                   y0 + width + GATE_M1_TOP)
        strip_left = min(strip_left, centre_x - STRIP // 2)
        strip_right = max(strip_right, centre_x + STRIP // 2)
    drawer.box(cell, "Metal1", strip_left, y0 + width + GATE_M1_BOTTOM, strip_right, y0 + width + GATE_M1_TOP)
    if not diode:
        gate_track_y = y0 + width + (GATE_TRACK_BOTTOM + GATE_TRACK_TOP) // 2
        drawer.box(cell, "Metal2", track_left, y0 + width + GATE_TRACK_BOTTOM, strip_right,
                   y0 + width + GATE_TRACK_TOP)
        for centre_x in kept[:: max(1, len(kept) // 4)]:
            drawer.via1(cell, centre_x, gate_track_y)
        geometry.gate_track = snap(gate_track_y)
        geometry.gate_tracks[row["gate"]] = geometry.gate_track


def tie_split_gates(drawer, cell, row, placed, geometry, y0, track_left):
    """Tie each run of adjacent fingers with one gate net to its own gate track.

    A run gets a poly pad that ends short of its neighbours' gates. The track
    of the first gate net lies on the pads' Metal1, each further one a track
    pitch higher, reached by a Metal1 riser that only crosses the lower tracks.
    """
    width = nm(row["w"])
    length = nm(row["l"])
    nets = gate_nets(row)
    pad = max(length, draw.CONT + 2 * draw.CONT_IN_POLY)
    contact_y = y0 + width + (BAR_BOTTOM + BAR_TOP) // 2

    # Group the gates into runs of one net
    runs = []
    for name, left_x, _, _ in placed[1:-1]:
        net = row["devices"][name]["g"]
        centre_x = left_x + GATE_OFFSET + length // 2
        if runs and runs[-1][0] == net:
            runs[-1][1].append(centre_x)
        else:
            runs.append((net, [centre_x]))

    # Lay out one track per gate net
    for index, net in enumerate(nets):
        geometry.gate_tracks[net] = snap(y0 + width + (GATE_TRACK_BOTTOM + GATE_TRACK_TOP) // 2
                                         + index * TRACK_PITCH)
    reach = {net: track_left for net in nets}

    # Draw each run's pad, contacts, strip and via
    for net, centres in runs:
        pad_left = snap(centres[0] - pad // 2)
        pad_right = snap(centres[-1] - pad // 2) + pad
        drawer.box(cell, "GatPoly", pad_left, y0 + width + BAR_BOTTOM, pad_right, y0 + width + BAR_TOP)
        kept = spaced(centres)
        for centre_x in kept:
            drawer.contact(cell, centre_x, contact_y)
        drawer.box(cell, "Metal1", snap(kept[0] - RUN_M1_END), y0 + width + GATE_M1_BOTTOM,
                   snap(kept[-1] + RUN_M1_END), y0 + width + RUN_M1_TOP)

        middle = snap((centres[0] + centres[-1]) // 2)
        track_y = geometry.gate_tracks[net]
        riser_top = track_y + draw.VIA1 // 2 + 50
        if riser_top > y0 + width + RUN_M1_TOP:
            drawer.box(cell, "Metal1", middle - STRIP // 2, y0 + width + GATE_M1_BOTTOM, middle + STRIP // 2,
                       riser_top)
        drawer.via1(cell, middle, track_y)
        reach[net] = max(reach[net], middle + TRACK // 2)

    # Run each gate track from the left end to its last via
    for net in nets:
        track_y = geometry.gate_tracks[net]
        drawer.box(cell, "Metal2", track_left, track_y - TRACK // 2, reach[net], track_y + TRACK // 2)
