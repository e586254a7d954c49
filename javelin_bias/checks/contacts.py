"""Whole contacts and contact bars"""

import klayout.db as db

# Kit rules in nm
SIZE = 160
BAR_LENGTH = 340
SQUARE_SPACE = 180
BAR_SPACE = 280
BAR_TO_SQUARE = 220

LAYERS = ("Cont",)
REQUIRED = ("Cont",)


def at(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um"


def shape_fault(polygon):
    """What is wrong with one merged Cont shape, or None for a square or a whole bar."""
    box = polygon.bbox()
    if not polygon.is_box():
        return f"Cont shape of {polygon.num_points()} corners in a {box.width()} by {box.height()} nm box"
    short, long = sorted((box.width(), box.height()))
    if short == long == SIZE:
        return None
    if short == SIZE and long >= BAR_LENGTH:
        return None
    if short == SIZE:
        return f"contact bar of {box.width()} by {box.height()} nm, under the {BAR_LENGTH} nm of CntB.a1"
    return f"contact of {box.width()} by {box.height()} nm, neither a {SIZE} nm square (Cnt.a) nor {SIZE} nm wide (CntB.a)"


def spacing_faults(squares, bars):
    """Pairs of contacts closer than Cnt.b, CntB.b or CntB.b2."""
    faults = []
    checks = (("Cnt.b", squares.space_check(SQUARE_SPACE)), ("CntB.b", bars.space_check(BAR_SPACE)),
              ("CntB.b2", bars.separation_check(squares, BAR_TO_SQUARE)))
    for rule, pairs in checks:
        for pair in pairs.each():
            box = pair.bbox()
            faults.append(f"{rule}: contacts {pair.distance() / 1000:.3f} um apart at {at(box)}")
    return faults


def judge(layers):
    """Report lines and violation count of the contact shapes of one cell."""
    contacts = layers["Cont"].merged()
    squares, bars = db.Region(), db.Region()
    faults = []
    for polygon in contacts.each():
        fault = shape_fault(polygon)
        if fault is not None:
            faults.append(f"{fault} at {at(polygon.bbox())}")
        elif polygon.bbox().width() == polygon.bbox().height():
            squares.insert(polygon)
        else:
            bars.insert(polygon)
    faults += spacing_faults(squares, bars)

    lines = [f"contacts: {contacts.count()} shapes, {squares.count()} squares, {bars.count()} bars"]
    lines += [f"  FAIL {fault}" for fault in faults]
    return lines, len(faults)
