"""Drawing helpers on SG13G2 layers"""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

GRID = 5
LIBRARY = "SG13_dev"

# Rule values in nm that the generators build on
CONT = 160
CONT_SPACE = 180
CONT_IN_POLY = 70
VIA1 = 190
NWELL_APART = 1800


class BuildError(RuntimeError):
    """A cell that cannot be drawn."""


def nm(value_um):
    """Length in um to nm on the 5 nm grid."""
    return snap(round(value_um * 1000))


def snap(value):
    return GRID * round(value / GRID)


def um(value_nm):
    """Length in nm as a PCell parameter string."""
    text = f"{value_nm / 1000:.4f}".rstrip("0").rstrip(".")
    return text + "u"


def placements(layout, cell, target, trans=None):
    """Transformations of every placement of the cell named target under cell."""
    trans = trans or db.ICplxTrans()
    found = [trans] if cell.name == target else []
    for instance in cell.each_inst():
        found += placements(layout, layout.cell(instance.cell_index), target, trans * instance.cplx_trans)
    return found


class Drawn:
    """A drawn cell with its boundary and its port shapes, (net, metal layer, box), not yet labelled."""

    def __init__(self, cell, boundary, pins):
        self.cell = cell
        self.boundary = boundary
        self.pins = pins


class Drawer:
    """One layout with the kit's layers and PCell library."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        if db.Library.library_by_name(LIBRARY) is None:
            raise BuildError(f"the PCell library {LIBRARY} is not loaded; "
                             "set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        self.pcells = {}
        self.rings = []

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        for value in (box.left, box.bottom, box.right, box.top):
            if value % GRID:
                raise BuildError(f"{cell.name}: {layer} edge at {value} nm is off the {GRID} nm grid")
        cell.shapes(self.layer[layer]).insert(box)
        return box

    def pcell(self, name, params):
        """A kit PCell variant, drawn once per parameter set."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            variant = self.layout.create_cell(name, LIBRARY, params)
            if variant is None:
                raise BuildError(f"create_cell('{name}', '{LIBRARY}', {params}) returned None; "
                                 f"is {LIBRARY} loaded?")
            self.pcells[key] = variant
        return self.pcells[key]

    def place(self, cell, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
        cell.insert(db.CellInstArray(child.cell_index(), trans))

    def contact(self, cell, x, y):
        """One contact centred on x, y."""
        left, bottom = snap(x - CONT // 2), snap(y - CONT // 2)
        return self.box(cell, "Cont", left, bottom, left + CONT, bottom + CONT)

    def via1(self, cell, x, y):
        self.via(cell, "Via1", x, y)

    def via(self, cell, layer, x, y):
        """One via centred on x, y, Via1 or Via2, which have one size."""
        half = VIA1 // 2
        self.box(cell, layer, snap(x - half), snap(y - half), snap(x - half) + VIA1, snap(y - half) + VIA1)

    def contacts_along(self, cell, x1, x2, y, pitch=None):
        """A row of contacts centred on y between x1 and x2."""
        pitch = pitch or CONT + CONT_SPACE + 20
        count = max(1, (x2 - x1 - CONT) // pitch + 1)
        span = (count - 1) * pitch + CONT
        start = snap(x1 + (x2 - x1 - span) // 2)
        for index in range(count):
            left = start + index * pitch
            self.box(cell, "Cont", left, snap(y - CONT // 2), left + CONT, snap(y - CONT // 2) + CONT)

    def contacts_up(self, cell, x, y1, y2, pitch=None):
        """A column of contacts centred on x between y1 and y2."""
        pitch = pitch or CONT + CONT_SPACE + 20
        count = max(1, (y2 - y1 - CONT) // pitch + 1)
        span = (count - 1) * pitch + CONT
        start = snap(y1 + (y2 - y1 - span) // 2)
        for index in range(count):
            bottom = start + index * pitch
            self.box(cell, "Cont", snap(x - CONT // 2), bottom, snap(x - CONT // 2) + CONT, bottom + CONT)

    def label(self, cell, name, layer, box):
        """A port: pin shape and text on a metal layer."""
        self.box(cell, f"{layer}.pin", box.left, box.bottom, box.right, box.top)
        self.name_net(cell, name, layer, box)

    def name_net(self, cell, name, layer, box):
        """A text that names an inner net, with no pin shape."""
        text = db.Text(name, db.Trans(box.center().x, box.center().y))
        cell.shapes(self.layer[f"{layer}.text"]).insert(text)

    def bbox(self, cell):
        """Bounding box of the drawn shapes, boundary excluded."""
        total = db.Box()
        for index in self.layout.layer_indexes():
            if index != self.layer["prBoundary"]:
                total += cell.bbox_per_layer(index)
        return total
