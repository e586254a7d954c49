"""Guard rings of tap diffusion"""

import klayout.db as db

from javelin_bias.layout import draw
from javelin_bias.layout.draw import snap

WIDTH = 360
PSD_OVER = 100
CONTACT_PITCH = 400


def draw_ring(drawer, cell, inner, tap):
    """Draw a closed ring of tap diffusion, contacts and Metal1 around a box.

    tap is "ptap" (P+ in the substrate) or "ntap" (N+, the caller draws the
    well). Returns the outer box of the ring's diffusion.
    """
    if tap not in ("ptap", "ntap"):
        raise draw.BuildError(f"unknown tap '{tap}'")
    left, bottom = snap(inner.left) - WIDTH, snap(inner.bottom) - WIDTH
    right, top = snap(inner.right) + WIDTH, snap(inner.top) + WIDTH
    outer = db.Box(left, bottom, right, top)
    drawer.rings.append({"cell": cell.name, "tap": tap, "outer": [left, bottom, right, top], "width": WIDTH})
    sides = [
        (left, bottom, right, bottom + WIDTH),
        (left, top - WIDTH, right, top),
        (left, bottom + WIDTH, left + WIDTH, top - WIDTH),
        (right - WIDTH, bottom + WIDTH, right, top - WIDTH),
    ]
    ring = db.Region()
    for x1, y1, x2, y2 in sides:
        ring.insert(db.Box(x1, y1, x2, y2))
    ring.merge()
    for polygon in ring.each():
        cell.shapes(drawer.layer["Activ"]).insert(polygon)
        cell.shapes(drawer.layer["Metal1"]).insert(polygon)
    if tap == "ptap":
        implant = ring.sized(PSD_OVER)
        for polygon in implant.each():
            cell.shapes(drawer.layer["pSD"]).insert(polygon)

    # Contacts along each side, corners from the horizontal sides
    half = WIDTH // 2
    drawer.contacts_along(cell, left + 100, right - 100, bottom + half, CONTACT_PITCH)
    drawer.contacts_along(cell, left + 100, right - 100, top - half, CONTACT_PITCH)
    drawer.contacts_up(cell, left + half, bottom + WIDTH + 100, top - WIDTH - 100, CONTACT_PITCH)
    drawer.contacts_up(cell, right - half, bottom + WIDTH + 100, top - WIDTH - 100, CONTACT_PITCH)
    return outer
