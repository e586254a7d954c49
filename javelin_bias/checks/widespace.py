"""Space beside wide metal lines"""

import bisect
import collections

import klayout.db as db

Rule = collections.namedtuple("Rule", "name layer width run space")

# Kit rules in nm: a line wider than width, over a common run above run, needs space
RULES = (
    Rule("M1.e", "Metal1", 300, 1000, 220),
    Rule("M1.f", "Metal1", 10000, 10000, 600),
    Rule("Mn.e", "Metal2", 390, 1000, 240),
    Rule("Mn.f", "Metal2", 10000, 10000, 600),
    Rule("Mn.e", "Metal3", 390, 1000, 240),
    Rule("Mn.f", "Metal3", 10000, 10000, 600),
    Rule("Mn.e", "Metal4", 390, 1000, 240),
    Rule("Mn.f", "Metal4", 10000, 10000, 600),
    Rule("Mn.e", "Metal5", 390, 1000, 240),
    Rule("Mn.f", "Metal5", 10000, 10000, 600),
    Rule("TM2.bR", "TopMetal2", 5000, 50000, 5000),
)

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
REQUIRED = ("Metal1",)

# Outward normal of an edge, whose inside lies on its right
OUTWARD = {(0, 1): "-x", (0, -1): "+x", (1, 0): "+y", (-1, 0): "-y"}
FACING = {"+x": "-x", "-x": "+x", "+y": "-y", "-y": "+y"}

# Reach beyond a rule's space over which the least space is reported
WINDOW = 1000


class GeometryError(RuntimeError):
    """A layer that the check cannot judge."""


def sign(value):
    return (value > 0) - (value < 0)


def side(edge):
    """Outward side of a Manhattan edge, with its position across and its span along that side."""
    direction = (sign(edge.dx()), sign(edge.dy()))
    if direction not in OUTWARD:
        raise GeometryError(f"edge {edge} is not Manhattan")
    outward = OUTWARD[direction]
    if outward in ("+x", "-x"):
        return outward, edge.p1.x, tuple(sorted((edge.p1.y, edge.p2.y)))
    return outward, edge.p1.y, tuple(sorted((edge.p1.x, edge.p2.x)))


def index_edges(region):
    """Edges of a merged region by outward side, sorted by their position across."""
    table = collections.defaultdict(list)
    for edge in region.edges().each():
        outward, position, span = side(edge)
        table[outward].append((position, span))
    for rows in table.values():
        rows.sort()
    return table


def wide_edges(metal, width):
    """Edges of the parts of the lines wider than width that lie on the lines' outline."""
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal
    return wide.edges() & metal.edges()


def judge_rule(rule, metal):
    """Faults of one rule on one merged metal layer, each a place, a space and a run in nm, the number of
    wide edges, and the least space beside a wide line within WINDOW beyond the rule's space, or None."""
    table = index_edges(metal)
    positions = {outward: [row[0] for row in rows] for outward, rows in table.items()}
    reach = rule.space + WINDOW
    faults = set()
    least = None
    edges = wide_edges(metal, rule.width)
    for edge in edges.each():
        outward, position, span = side(edge)
        rows = table.get(FACING[outward], [])
        across = positions.get(FACING[outward], [])
        if outward in ("+x", "+y"):
            low, high = bisect.bisect_right(across, position), bisect.bisect_left(across, position + reach)
        else:
            low, high = bisect.bisect_right(across, position - reach), bisect.bisect_left(across, position)
        for other, other_span in rows[low:high]:
            run = min(span[1], other_span[1]) - max(span[0], other_span[0])
            if run <= rule.run:
                continue
            space = abs(other - position)
            least = space if least is None else min(least, space)
            if space >= rule.space:
                continue
            start = max(span[0], other_span[0])
            if outward in ("+x", "-x"):
                place = (min(position, other), start)
            else:
                place = (start, min(position, other))
            faults.add((place, space, run))
    return sorted(faults), edges.count(), least


def judge(layers):
    """Report lines and violation count of the wide-line spaces of one cell."""
    lines = []
    violations = 0
    judged = []
    for rule in RULES:
        metal = layers[rule.layer].merged()
        if metal.is_empty():
            continue
        faults, count, least = judge_rule(rule, metal)
        if not count:
            judged.append(f"{rule.name} on {rule.layer} (no line wider than {rule.width / 1000:g} um)")
        elif least is None:
            judged.append(f"{rule.name} on {rule.layer} (no line within {(rule.space + WINDOW) / 1000:g} um)")
        else:
            judged.append(f"{rule.name} on {rule.layer} (least space {least / 1000:.3f} um)")
        for (x, y), space, run in faults:
            lines.append(f"  FAIL {rule.name}: {space / 1000:.3f} um space over a {run / 1000:.3f} um run "
                         f"beside a {rule.layer} line wider than {rule.width / 1000:g} um at "
                         f"({x / 1000:.3f}, {y / 1000:.3f}) um, {rule.space / 1000:g} um required")
            violations += 1
    return [f"widespace: {', '.join(judged)} judged"] + lines, violations
