"""Substrate tie reach (LU.b)"""

import math

import klayout.db as db

RULE = "LU.b"
REACH = 20000

# The zone's circle has its corners on the radius, and corners round to the 1 nm database grid.
# The radius is drawn 1 nm longer to absorb both, which is under the 5 nm layout grid.
CIRCLE_POINTS = 720
ROUNDING = 1

LAYERS = ("Activ", "pSD", "NWell", "Cont")
REQUIRED = ("Activ", "Cont")


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                       for step in range(CIRCLE_POINTS)])


def zone(ties, radius):
    """Every point within radius of a tie, as the tie and a disc swept along each of its edges."""
    disc = circle(radius + ROUNDING)
    covered = ties.dup()
    for edge in ties.edges().each():
        covered.insert(disc.moved(edge.p1.x, edge.p1.y))
        covered.insert(swept(edge, radius + ROUNDING))
    return covered.merged()


def swept(edge, radius):
    """The rectangle that a segment sweeps when moved by radius to either side."""
    length = math.hypot(edge.dx(), edge.dy())
    normal_x = -edge.dy() / length * radius
    normal_y = edge.dx() / length * radius
    corners = [(edge.p1.x + normal_x, edge.p1.y + normal_y), (edge.p2.x + normal_x, edge.p2.y + normal_y),
               (edge.p2.x - normal_x, edge.p2.y - normal_y), (edge.p1.x - normal_x, edge.p1.y - normal_y)]
    return db.Polygon([db.Point(round(x), round(y)) for x, y in corners])


def segment_distance(point, edge):
    """Distance in nm from a point to a segment."""
    dx, dy = edge.dx(), edge.dy()
    span = dx * dx + dy * dy
    offset = 0.0 if span == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / span
    offset = min(1.0, max(0.0, offset))
    return math.hypot(point.x - (edge.p1.x + offset * dx), point.y - (edge.p1.y + offset * dy))


def tie_distance(point, ties, tie_edges):
    """Distance in nm from a point to the nearest tie; zero inside one."""
    if any(polygon.inside(point) for polygon in ties.each()):
        return 0.0
    return min(segment_distance(point, edge) for edge in tie_edges)


def worst_point(polygons, ties, tie_edges):
    """The vertex of the polygons farthest from every tie, and its distance in nm."""
    worst = (None, -1.0)
    for polygon in polygons:
        for point in polygon.each_point_hull():
            distance = tie_distance(point, ties, tie_edges)
            if distance > worst[1]:
                worst = (point, distance)
    return worst


def at(point):
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f}) um"


def judge(layers):
    """Report lines and violation count of LU.b for one cell's merged layers."""
    substrate_active = layers["Activ"] - layers["NWell"]
    nplus = substrate_active - layers["pSD"]
    ties = (substrate_active & layers["pSD"]).merged().overlapping(layers["Cont"])
    if nplus.is_empty():
        return [f"{RULE}: no N+ area outside an n-well"], 0
    if ties.is_empty():
        first = min((polygon.bbox() for polygon in nplus.each()), key=lambda box: (box.bottom, box.left))
        return [f"{RULE}: {nplus.count()} N+ areas outside an n-well and no contacted substrate tie",
                f"  FAIL {RULE}: N+ area at {at(first.p1)} has no substrate tie in reach"], 1

    tie_edges = list(ties.edges().each())
    beyond = nplus - zone(ties, REACH)
    candidates = list(nplus.each()) + list(beyond.each())
    point, distance = worst_point(candidates, ties, tie_edges)
    lines = [f"{RULE}: {nplus.count()} N+ areas, {ties.count()} ties, worst point {at(point)} "
             f"at {distance / 1000:.3f} um from a tie, {REACH / 1000:g} um allowed"]
    violations = 0
    for part in beyond.each():
        far, reach = worst_point([part], ties, tie_edges)
        lines.append(f"  FAIL {RULE}: N+ area beyond {REACH / 1000:g} um of every tie, "
                     f"farthest point {at(far)} at {reach / 1000:.3f} um")
        violations += 1
    return lines, violations
