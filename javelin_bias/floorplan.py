"""Order of units in rows and folds"""

import itertools
import math

from javelin_bias import ekv, kit
from javelin_bias import spec as specs

# Islands of the block from top to bottom
STACK = ("pair", "generator", "replica", "sinks")

# Rough island geometry for folding rows, in um
FINGER_EXTRA_UM = 0.38
ISLAND_EXTRA_UM = 5.4
LINE_EXTRA_UM = 0.8
LINE_GAP_UM = 0.6
TRACK_PITCH_UM = 0.6

# Island size error of the rough geometry above, kept off the latch-up reach
LATCHUP_MARGIN_UM = 1.0

# Rough block area that a fold into fewer lines may take, as a multiple of the least
AREA_SLACK = 1.25


class FoldError(ValueError):
    """A row that cannot be folded into a legal island."""

    def __init__(self, row, message):
        super().__init__(message)
        self.row = row


# Unit orders
def symmetric_order(counts):
    """Order units of several devices in one row with a common centroid.

    The first half is built of same-device pairs, so that neighbours share a
    drain, with an odd leftover placed at the outer end or at the middle. The
    second half mirrors the first, which puts every centroid at the middle.
    """
    for name, count in counts.items():
        if count % 2:
            raise ValueError(f"{name}: {count} units cannot share a centroid in one row")
    half = {name: count // 2 for name, count in counts.items()}
    singles = [name for name, count in half.items() if count % 2]
    pairs = {name: count // 2 for name, count in half.items()}

    # Spread the pairs evenly by their remaining share
    order = []
    total = sum(pairs.values())
    placed = {name: 0 for name in pairs}
    for step in range(total):
        name = max(pairs, key=lambda key: ((step + 1) * pairs[key] / total - placed[key], pairs[key]))
        placed[name] += 1
        order.extend([name, name])

    # Put leftovers at the outer end and at the middle
    if singles:
        order.insert(0, singles[0])
    if len(singles) > 1:
        order.append(singles[1])
    for name in singles[2:]:
        order.append(name)
    return order + order[::-1]


def pair_order(units):
    """ABBA order of two equal devices."""
    if units % 2:
        raise ValueError(f"{units} units cannot share a centroid in one row")
    return ["A", "B", "B", "A"] * (units // 2)


def orient(order, devices):
    """Choose each finger's orientation so that neighbours share a column.

    Returns a list of (device, left net, right net). A finger of device X is
    drawn source-left or drain-left, and the order with the fewest diffusion
    breaks is kept.
    """
    options = []
    for name in order:
        device = devices[name]
        options.append([(device["s"], device["d"]), (device["d"], device["s"])])
    count = len(order)
    cost = [[0, 0] for _ in range(count)]
    back = [[0, 0] for _ in range(count)]
    for index in range(1, count):
        for choice in (0, 1):
            left = options[index][choice][0]
            best = None
            for previous in (0, 1):
                value = cost[index - 1][previous] + (options[index - 1][previous][1] != left)
                if best is None or value < best:
                    best, back[index][choice] = value, previous
            cost[index][choice] = best
    choice = 0 if cost[-1][0] <= cost[-1][1] else 1
    chosen = [0] * count
    for index in range(count - 1, -1, -1):
        chosen[index] = choice
        choice = back[index][choice]
    return [(name, *options[index][chosen[index]]) for index, name in enumerate(order)]


def fold(order, devices, lines):
    """Split a symmetric order into equal lines, each oriented on its own.

    Folding line by line keeps a mirror-symmetric order point-symmetric in
    two dimensions, so the centroids stay together.
    """
    per_line = len(order) // lines
    return [orient(order[start:start + per_line], devices) for start in range(0, len(order), per_line)]


def track_nets(row):
    """Source and drain nets in a fixed order, then the well net for the dummies."""
    nets = []
    for name in sorted(row["devices"]):
        for net in (row["devices"][name]["s"], row["devices"][name]["d"]):
            if net not in nets:
                nets.append(net)
    if row["well"] not in nets:
        nets.append(row["well"])
    return nets


def island_size(row, lines):
    """Rough width and height in um of a row folded into lines, ring included."""
    per_line = len(row["order"]) // lines
    width = (per_line + 2) * (row["l"] + FINGER_EXTRA_UM) + ISLAND_EXTRA_UM
    tracks = len(row["tracks"])
    below = 0.0 if tracks * TRACK_PITCH_UM <= row["w"] else 0.2 + tracks * TRACK_PITCH_UM
    line_height = row["w"] + LINE_EXTRA_UM + below

    # Stack a track over the gates for each further gate net
    gates = {device["g"] for device in row["devices"].values() if "g" in device}
    if gates:
        line_height += (len(gates) - 1) * TRACK_PITCH_UM
    return width, lines * line_height + (lines - 1) * LINE_GAP_UM + ISLAND_EXTRA_UM


def reaches_ring(size):
    """True when the middle of an island lies within the latch-up reach of its guard ring."""
    return min(size) / 2 <= kit.LATCHUP_REACH_UM - LATCHUP_MARGIN_UM


def plan_lines(rows):
    """Fold the stacked rows into the fewest lines whose block stays within AREA_SLACK of the least area.

    Only folds whose island keeps every device within the latch-up reach of
    its ring are tried, because the ring is the only tie of an island. Every
    line holds a dummy at each end, so the fewest lines are the fewest
    devices, which set the cost of every sign-off run; the smaller block
    decides between folds of as many lines.
    """
    choices = []
    for row in rows:
        fits = [lines for lines in range(1, len(row["order"]) + 1)
                if len(row["order"]) % lines == 0 and reaches_ring(island_size(row, lines))]
        if not fits:
            raise FoldError(row["name"], f"no fold keeps the {row['name']} row within "
                                         f"{kit.LATCHUP_REACH_UM:g} um of its ring")
        choices.append(fits)

    def area(combination):
        sizes = [island_size(row, lines) for row, lines in zip(rows, combination)]
        return max(size[0] for size in sizes) * sum(size[1] for size in sizes)

    combinations = list(itertools.product(*choices))
    least = min(area(combination) for combination in combinations)
    best = min((combination for combination in combinations if area(combination) <= AREA_SLACK * least),
               key=lambda combination: (sum(combination), area(combination)))
    for row, lines in zip(rows, best):
        row["lines"] = fold(row["order"], row["devices"], lines)


# Rows of the mirror
def mirror_rows(spec):
    units = ekv.units(spec)
    pmos = spec.device
    nmos = spec.sink_device
    w, l = spec.unit_w_um, spec.unit_l_um
    wn, ln = spec.sink_w_um, spec.sink_l_um

    pair_devices = {
        "M1": {"s": "VDD", "d": "IN", "units": units["M1"]},
        "M2": {"s": "VDD", "d": "OUT", "units": units["M2"]},
    }
    pair_names = {"A": "M1", "B": "M2"}
    pair = {
        "name": "pair", "model": pmos, "w": w, "l": l, "gate": "VG", "well": "BODY", "tap": "ntap",
        "devices": pair_devices,
        "order": [pair_names[key] for key in pair_order(units["M1"])],
    }

    replica_devices = {"MB7": {"s": "VDD", "d": "VG", "units": units["MB7"]}}
    replica = {
        "name": "replica", "model": pmos, "w": w, "l": l, "gate": "VG", "well": "VX", "tap": "ntap",
        "devices": replica_devices,
        "order": ["MB7"] * units["MB7"],
    }

    generator_devices = {
        "MB5": {"s": "VX", "d": "VC", "units": units["MB5"]},
        "MB6": {"s": "VDD", "d": "VX", "units": units["MB6"]},
    }
    generator = {
        "name": "generator", "model": spec.generator_device, "w": w, "l": l, "gate": "VC", "well": "VDD", "tap": "ntap",
        "devices": generator_devices,
        "order": symmetric_order({"MB5": units["MB5"], "MB6": units["MB6"]}),
    }

    sink_devices = {
        "MB1": {"s": "VSS", "d": "IREF", "units": units["MB1"]},
        "MB2": {"s": "VSS", "d": "VC", "units": units["MB2"]},
        "MB3": {"s": "VSS", "d": "VX", "units": units["MB3"]},
        "MB4": {"s": "VSS", "d": "VG", "units": units["MB4"]},
    }
    sinks = {
        "name": "sinks", "model": nmos, "w": wn, "l": ln, "gate": "IREF", "well": "VSS", "tap": "ptap",
        "devices": sink_devices,
        "order": symmetric_order({name: device["units"] for name, device in sink_devices.items()}),
    }
    rows = {"pair": pair, "replica": replica, "generator": generator, "sinks": sinks}
    for row in rows.values():
        row["pcell"] = kit.DEVICES[row["model"]]["pcell"]
        row["tracks"] = track_nets(row)
    try:
        plan_lines([rows[name] for name in STACK])
    except FoldError as error:
        raise specs.SpecError("sink_w_um" if error.row == "sinks" else "unit_w_um", str(error)) from None
    return rows


def device_count(spec):
    """Devices of the drawn mirror, dummies included: every finger of every row and two dummies a line."""
    rows = mirror_rows(spec)
    return sum(sum(device["units"] for device in row["devices"].values()) + 2 * len(row["lines"])
               for row in rows.values())


def guarded_row(base, tap, well):
    """One finger of a row's size inside a ring, to show the ring alone."""
    devices = {"MG": {"s": "S", "d": "D", "units": 1}}
    row = {"name": "guarded", "model": base["model"], "pcell": base["pcell"], "w": base["w"], "l": base["l"],
           "gate": "G", "well": well, "tap": tap, "devices": devices, "order": ["MG"], "lines": fold(["MG"], devices, 1)}
    row["tracks"] = track_nets(row)
    return row


# Rows of the primitives
def matched_pair_row(spec):
    """Two devices with their own gates and drains in ABBA order, sharing the source S."""
    nmos = kit.DEVICES[spec.device]["kind"] == "nmos"
    well, tap = ("VSS", "ptap") if nmos else ("VDD", "ntap")
    devices = {
        "MA": {"s": "S", "d": "DA", "g": "GA", "units": spec.units},
        "MB": {"s": "S", "d": "DB", "g": "GB", "units": spec.units},
    }
    names = {"A": "MA", "B": "MB"}
    row = {
        "name": "pair", "model": spec.device, "pcell": kit.DEVICES[spec.device]["pcell"],
        "w": spec.w_um, "l": spec.l_um, "gate": None, "well": well, "tap": tap, "devices": devices,
        "order": [names[key] for key in pair_order(spec.units)],
    }
    row["tracks"] = track_nets(row)
    try:
        plan_lines([row])
    except FoldError as error:
        raise specs.SpecError("units", str(error)) from None
    return row


def resistor_units(spec):
    """Units left to right with the nets of their top and bottom ends.

    In series the ends alternate, so that each joint is one strap between
    neighbours; in parallel every top end is A and every bottom end B.
    """
    units = []
    nets = ["A"] + [f"N{index}" for index in range(1, spec.units)] + ["B"]
    for index in range(spec.units):
        if spec.join == "parallel":
            top, bottom = "A", "B"
        elif index % 2 == 0:
            top, bottom = nets[index], nets[index + 1]
        else:
            top, bottom = nets[index + 1], nets[index]
        units.append({"name": f"R{index + 1}", "top": top, "bottom": bottom})
    return units


def resistor_dummies(ground):
    """Dummies left and right of the units, each with one end on ground and the other open on a net of its own.

    Magic extracts a bent resistor with both ends on one net as a device of
    one terminal, and with an even number of bends leaves its width unset.
    The layout ties whichever end lies next to the ring.
    """
    return [{"name": "RDL", "top": "DUMMY_L", "bottom": ground},
            {"name": "RDR", "top": ground, "bottom": "DUMMY_R"}]


def bit_tiles(spec):
    """Tiles of a bit array by row and column, with the net of each drain.

    A row is a word line and a column a bit line. A 0 leaves the drain on a
    net of its own.
    """
    rows, columns = len(spec.code), len(spec.code[0])
    word_lines = ["WL"] if rows == 1 else [f"WL{row}" for row in range(rows)]
    bit_lines = ["BL"] if columns == 1 else [f"BL{column}" for column in range(columns)]
    tiles = []
    for row, bits in enumerate(spec.code):
        for column, bit in enumerate(bits):
            name = f"M{row}{column}"
            drain = bit_lines[column] if bit == "1" else f"D{row}{column}"
            tiles.append({"name": name, "row": row, "column": column, "bit": int(bit),
                          "wl": word_lines[row], "bl": bit_lines[column], "d": drain})
    return tiles, word_lines, bit_lines


# Widest finger of a bit-line source, drawn across its column of the array's pitch, in um
SOURCE_FINGER_UM = 0.8


# Widest finger of an nMOS in the row of the sense column's ring, the height of that row, in um
RING_FINGER_UM = 2.0


def part_fingers(width, widest, field):
    """The fewest fingers of at most widest um that a device of the given width parts into on the 10 nm grid."""
    fingers = max(1, math.ceil(width / widest - 1e-9))
    if not kit.on_grid(width / fingers, kit.FINGER_GRID_UM):
        raise specs.SpecError(field, f"{width:g} um does not part into {fingers} fingers on the 10 nm grid")
    return fingers


def source_fingers(width):
    """Fingers of a bit-line source, each across its column of the array."""
    return part_fingers(width, SOURCE_FINGER_UM, "source_w_um")


def ring_fingers(width, field):
    """Fingers of an nMOS of the distribution, each within the height of the sense column's ring row."""
    return part_fingers(width, RING_FINGER_UM, field)
