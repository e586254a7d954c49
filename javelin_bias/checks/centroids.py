"""Centroids of matched devices"""

import argparse
import json
import math
import sys
from fractions import Fraction

import klayout.db as db

from javelin_bias import kit
from javelin_bias.checks import gds

# Centroids of a group may stand this far apart, one step of the drawing grid
TOLERANCE_NM = round(kit.GRID_UM * 1000)

# Cells with matched devices, by the description that holds them
MATCHED = {
    "build/spec/cells.json": ["cc_mirror", "cc_mirror_abut", "body_mirror_pmos"],
    "build/spec/cells_hv.json": ["cc_mirror_hv", "cc_mirror_hv_abut", "body_mirror_pmos_hv"],
    "build/spec/primitives.json": ["matched_pair", "matched_pair_abut"],
}
GDS = "build/gds/{cell}.gds"

# Row of a cell that holds its matched group
GROUP_ROW = "pair"

# The builder places two copies of the base cell in an abutted cell
COPIES = (1, 2)

# Drawn layers read from the GDS
LAYERS = gds.layers("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text", "Metal2", "Metal2.text", "pSD", "Via1",
                    "NWell", "ThickGateOx")
ALWAYS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text")
PMOS_LAYERS = ("pSD", "NWell")
HV_LAYERS = ("ThickGateOx",)
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Unassigned fingers named in a message before the rest are counted
SHOWN = 5


class CentroidError(ValueError):
    """An input that cannot be read or a cell that cannot be measured."""


class Device:
    """One device of a description, its nets renamed for its copy."""

    def __init__(self, name, row, fields, rename, where):
        for key in ("s", "d", "units"):
            if not isinstance(fields, dict) or key not in fields:
                raise CentroidError(f"{where}: device {name} of row {row['name']} has no '{key}'")
        gate = fields.get("g", row.get("gate"))
        if gate is None:
            raise CentroidError(f"{where}: device {name} of row {row['name']} has no gate net")
        units = fields["units"]
        if not isinstance(units, int) or units < 1:
            raise CentroidError(f"{where}: device {name} has units {units!r}, not a count")
        self.name = name
        self.row = row["name"]
        self.model = row["model"]
        self.source = rename(fields["s"])
        self.drain = rename(fields["d"])
        self.gate = rename(gate)
        self.well = rename(row["well"])
        self.units = units
        self.fingers = []

    def key(self):
        return (self.model, frozenset((self.source, self.drain)), self.gate, self.well)


class Finger:
    """One drawn gate area with the nets of its terminals and its area moments in dbu."""

    def __init__(self, model, nets, polygons):
        self.model = model
        self.source, self.gate, self.drain, self.bulk = nets
        self.double_area = 0
        self.moment_x = self.moment_y = 0
        for polygon in polygons:
            double_area, moment_x, moment_y = moments(polygon)
            self.double_area += double_area
            self.moment_x += moment_x
            self.moment_y += moment_y
        self.box = db.Box()
        for polygon in polygons:
            self.box += polygon.bbox()

    def key(self):
        return (self.model, frozenset((self.source, self.drain)), self.gate, self.bulk)

    def describe(self, dbu):
        centre = self.box.center()
        return (f"{self.model} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um on S {self.source}, "
                f"G {self.gate}, D {self.drain}, B {self.bulk}")


def moments(polygon):
    """Twice the area and six times its first moments, exact, by the shoelace sums."""
    double_area = moment_x = moment_y = 0
    for edge in polygon.each_edge():
        cross = edge.x1 * edge.y2 - edge.x2 * edge.y1
        double_area += cross
        moment_x += (edge.x1 + edge.x2) * cross
        moment_y += (edge.y1 + edge.y2) * cross

    # KLayout runs hulls clockwise and holes the other way
    if double_area < 0:
        return -double_area, -moment_x, -moment_y
    return double_area, moment_x, moment_y


def centroid(fingers):
    """Area-weighted centre of the gate areas, exact, in dbu."""
    double_area = sum(finger.double_area for finger in fingers)
    moment_x = sum(finger.moment_x for finger in fingers)
    moment_y = sum(finger.moment_y for finger in fingers)
    return Fraction(moment_x, 3 * double_area), Fraction(moment_y, 3 * double_area)


def read_description(path):
    """Cells of a description by name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise CentroidError(f"{path}: is missing; run make views") from None
    except OSError as error:
        raise CentroidError(f"{path}: cannot be read ({error.strerror})") from None
    if not text.strip():
        raise CentroidError(f"{path}: is empty")
    try:
        description = json.loads(text)
    except json.JSONDecodeError as error:
        raise CentroidError(f"{path}: is not JSON ({error})") from None
    cells = description.get("cells") if isinstance(description, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise CentroidError(f"{path}: holds no cells")
    return cells


def cell_devices(cells, name, path):
    """Devices of a cell, its matched groups as (label, devices) and its well nets as (model, net)."""
    where = f"{path}: {name}"
    if name not in cells:
        raise CentroidError(f"{path}: holds no cell {name}")
    cell = cells[name]
    if not isinstance(cell, dict):
        raise CentroidError(f"{where}: is not a table of fields")
    if cell.get("kind") == "abut":
        base = cells.get(cell.get("of"))
        if not isinstance(base, dict):
            raise CentroidError(f"{where}: abuts '{cell.get('of')}', which {path} does not hold")
        shared = set(cell.get("shared", []))
        copies = [(f"{GROUP_ROW}_{copy}", lambda net, copy=copy: net if net in shared else f"{net}_{copy}")
                  for copy in COPIES]
        rows = base.get("rows")
    else:
        copies = [(GROUP_ROW, lambda net: net)]
        rows = cell.get("rows")
    if not isinstance(rows, list) or not rows:
        raise CentroidError(f"{where}: has no rows of devices")

    devices, groups, wells = [], [], set()
    for label, rename in copies:
        group = None
        for row in rows:
            for key in ("name", "model", "well", "devices"):
                if not isinstance(row, dict) or key not in row:
                    raise CentroidError(f"{where}: a row has no '{key}'")
            if not isinstance(row["devices"], dict) or not row["devices"]:
                raise CentroidError(f"{where}: row {row['name']} has no devices")
            if row["model"] not in kit.DEVICES:
                raise CentroidError(f"{where}: row {row['name']} has the unknown model {row['model']}")
            members = [Device(device, row, fields, rename, where) for device, fields in row["devices"].items()]
            devices += members
            wells.add((row["model"], rename(row["well"])))
            if row["name"] == GROUP_ROW:
                group = members
        if group is None:
            raise CentroidError(f"{where}: has no row named {GROUP_ROW}")
        groups.append((label, group))

    # Refuse devices that no net tells apart
    seen = {}
    for device in devices:
        other = seen.setdefault(device.key(), device)
        if other is not device:
            raise CentroidError(f"{where}: the fingers of {other.name} and {device.name} cannot be told apart, "
                                "they lie on the same nets")
    return devices, groups, wells


def read_layout(path, name):
    """The layout of a GDS and its cell of the given name."""
    layout = gds.read(path, CentroidError)
    top = layout.cell(name)
    if top is None:
        found = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise CentroidError(f"{path}: holds no cell {name} (top cells: {found})")
    return layout, top


def required_layers(devices):
    """Layers that the devices of a cell cannot be extracted without."""
    names = list(ALWAYS)
    models = {device.model for device in devices}
    if any(kit.DEVICES[model]["kind"] == "pmos" for model in models):
        names += PMOS_LAYERS
    if models & set(HV_MODELS):
        names += HV_LAYERS
    return names


def extract(layout, top, required, path):
    """Every drawn finger of a cell with its terminal nets, extracted flat."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        empty = index is None or top.begin_shapes_rec(index).at_end()
        if empty and name in required:
            raise CentroidError(f"{path}: cell {top.name} has no shapes on {name} ({layer}/{datatype})")
        if index is None:
            index = layout.layer(layer, datatype)
        shapes = top.begin_shapes_rec(index)
        regions[name] = db.Texts(shapes) if name.endswith(".text") else db.Region(shapes)

    network = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in regions.items():
        network.register(region, name)

    # Derive wells, diffusions and gates as the kit's LVS deck does
    activ, poly, nwell, psd, oxide = (regions[name] for name in ("Activ", "GatPoly", "NWell", "pSD", "ThickGateOx"))
    pwell = db.Region(top.bbox()) - nwell
    nactiv = activ - psd
    pactiv = activ & psd
    gate = poly & activ
    ngate = nactiv & gate
    pgate = pactiv & gate
    nsd = (nactiv - nwell).interacting(ngate) - ngate
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv & pwell) - poly
    derived = {"pwell": pwell, "nsd": nsd, "psd_fet": psd_fet, "ntap": ntap, "ptap": ptap}
    for name, region in derived.items():
        network.register(region, name)

    # Extract one device per gate area
    kinds = (("sg13_lv_nmos", nsd, ngate - oxide, pwell), ("sg13_hv_nmos", nsd, ngate & oxide, pwell),
             ("sg13_lv_pmos", psd_fet, pgate - oxide, nwell), ("sg13_hv_pmos", psd_fet, pgate & oxide, nwell))
    for model, diffusion, channel, well in kinds:
        network.register(channel, f"{model} gate")
        extractor = db.DeviceExtractorMOS4Transistor(model)
        network.extract_devices(extractor, {"SD": diffusion, "G": channel, "tS": diffusion, "tD": diffusion,
                                            "tG": poly, "W": well})

    # Connect as the kit's LVS deck does
    cont, metal1, via1, metal2 = (regions[name] for name in ("Cont", "Metal1", "Via1", "Metal2"))
    for region in (pwell, nwell, ntap, ptap, poly, nsd, psd_fet, cont, metal1, via1, metal2):
        network.connect(region)
    for first, second in ((pwell, ptap), (nwell, ntap), (ntap, cont), (ptap, cont), (poly, cont), (nsd, cont),
                          (psd_fet, cont), (cont, metal1), (metal1, via1), (via1, metal2),
                          (metal1, regions["Metal1.text"]), (metal2, regions["Metal2.text"])):
        network.connect(first, second)
    network.extract_netlist()

    # Read each device's gate area from its abstract
    internal = network.internal_layout()
    poly_layer = network.layer_of(poly)
    to_dbu = db.VCplxTrans(1 / internal.dbu)
    from_dbu = db.CplxTrans(internal.dbu)
    fingers = []
    for circuit in network.netlist().each_circuit():
        for device in circuit.each_device():
            terminals = {terminal.name: terminal.id() for terminal in device.device_class().terminal_definitions()}
            nets = []
            for name in ("S", "G", "D", "B"):
                net = device.net_for_terminal(terminals[name])
                nets.append(net.expanded_name() if net is not None else "(none)")
            place = to_dbu * device.trans * from_dbu
            abstract = internal.cell(device.device_abstract.cell_index())
            polygons = [shape.polygon.transformed(place) for shape in abstract.shapes(poly_layer).each()
                        if shape.property("TERMINAL_ID") == terminals["G"]]
            if not polygons:
                raise CentroidError(f"{path}: device {device.expanded_name()} of {top.name} has no gate shape")
            fingers.append(Finger(device.device_class().name, nets, polygons))
    return fingers


def assign(fingers, devices, wells, dbu, where):
    """Give every finger to its device; returns the dummies and the misses."""
    by_key = {device.key(): device for device in devices}
    dummies, unassigned = 0, []
    for finger in fingers:
        device = by_key.get(finger.key())
        if device is not None:
            device.fingers.append(finger)
        elif (finger.model, finger.bulk) in wells and {finger.source, finger.drain, finger.gate} == {finger.bulk}:
            dummies += 1
        else:
            unassigned.append(finger)

    misses = []
    if unassigned:
        shown = "; ".join(finger.describe(dbu) for finger in unassigned[:SHOWN])
        more = f" and {len(unassigned) - SHOWN} more" if len(unassigned) > SHOWN else ""
        misses.append(f"{where}: {len(unassigned)} of {len(fingers)} fingers cannot be assigned to a device: "
                      f"{shown}{more}")
    for device in devices:
        if not device.fingers:
            misses.append(f"{where}: device {device.name} of row {device.row} ({device.model} S {device.source}, "
                          f"G {device.gate}, D {device.drain}, B {device.well}) has no finger")
        elif len(device.fingers) != device.units:
            misses.append(f"{where}: device {device.name} of row {device.row} has {len(device.fingers)} fingers, "
                          f"the description {device.units} units")
    return dummies, misses


def judge_group(name, label, group, dbu, where, out):
    """Print one line for a matched group; returns its miss or None."""
    members = ", ".join(device.name for device in group)
    if len(group) < 2:
        out(f"{name} {label}: {members}, fewer than two members, FAIL")
        return f"{where}: group {label} has fewer than two members ({members})"
    empty = [device.name for device in group if not device.fingers]
    if empty:
        out(f"{name} {label}: {members}, {' '.join(empty)} without fingers, FAIL")
        return f"{where}: group {label} cannot be judged without fingers of {', '.join(empty)}"

    # Hold the distance of every pair of centroids
    nm_per_dbu = Fraction(str(dbu)) * 1000
    centres = [centroid(device.fingers) for device in group]
    worst = max((centres[first][0] - centres[second][0]) ** 2 + (centres[first][1] - centres[second][1]) ** 2
                for first in range(len(group)) for second in range(first + 1, len(group)))
    worst_nm = worst * nm_per_dbu ** 2
    failed = worst_nm > TOLERANCE_NM ** 2
    parts = [f"{device.name} {len(device.fingers)} fingers at ({float(x * dbu):.4f}, {float(y * dbu):.4f}) um"
             for device, (x, y) in zip(group, centres)]
    out(f"{name} {label}: {', '.join(parts)}, distance {math.sqrt(worst_nm):.2f} nm, "
        f"{'FAIL' if failed else 'pass'}")
    if failed:
        return (f"{where}: the centroids of {label} stand {math.sqrt(worst_nm):.2f} nm apart, "
                f"more than {TOLERANCE_NM} nm")
    return None


def check_cell(description_path, name, gds_path, out=print):
    """Measure the matched groups of one cell; returns the misses as text."""
    cells = read_description(description_path)
    devices, groups, wells = cell_devices(cells, name, description_path)
    layout, top = read_layout(gds_path, name)
    fingers = extract(layout, top, required_layers(devices), gds_path)
    where = f"{gds_path}: {name}"
    if not fingers:
        raise CentroidError(f"{where}: has no gate area")

    dummies, misses = assign(fingers, devices, wells, layout.dbu, where)
    out(f"{name}: {len(fingers)} fingers in {gds_path}, {dummies} dummies, "
        f"{len(devices)} devices in {description_path}")
    for label, group in groups:
        miss = judge_group(name, label, group, layout.dbu, where, out)
        if miss:
            misses.append(miss)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.checks.centroids",
                                     description=f"Hold the gate centroids of each matched group within "
                                                 f"{TOLERANCE_NM} nm.")
    parser.add_argument("--cell", action="append", metavar="DESCRIPTION:CELL",
                        help="a cell and the description that holds it; every matched cell when not given")
    parser.add_argument("--gds", default=GDS, help="GDS of a cell")
    args = parser.parse_args(argv)

    # List the cells to judge
    if args.cell:
        listed = []
        for item in args.cell:
            path, _, name = item.rpartition(":")
            if not path or not name:
                parser.error(f"--cell {item} is not DESCRIPTION:CELL")
            listed.append((path, name))
    else:
        listed = [(path, name) for path, names in MATCHED.items() for name in names]

    failed = []
    for path, name in listed:
        try:
            misses = check_cell(path, name, args.gds.format(cell=name))
        except CentroidError as error:
            misses = [str(error)]
            print(f"{name}: not measured, FAIL")
        for miss in misses:
            print(f"centroids: {miss}", file=sys.stderr)
        if misses:
            failed.append(name)
    print(f"centroids: {len(listed) - len(failed)} of {len(listed)} cells pass"
          + (f", failed: {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
