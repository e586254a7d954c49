"""Transistor sizes read back from an extracted netlist"""

import argparse
import re
import sys

from javelin_bias import kit
from javelin_bias.checks import spice

# Sizes closer than this are equal; the netlists print them rounded
TOLERANCE_NM = 0.5

# Pieces of one net that Magic splits by wiring resistance
PIECE = re.compile(r"^(.+)__label\d+x[nt]\d+$", re.IGNORECASE)


class SizeError(ValueError):
    """A netlist that cannot be read."""


class Device:
    def __init__(self, name, nets, model, params, where):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.where = where


class Subcircuit:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.where = where
        self.devices = []
        self.resistors = []


def value(text, where):
    """A SPICE number with its scale suffix."""
    number = spice.value(text)
    if number is None:
        raise SizeError(f"{where}: '{text}' is not a number")
    return number


def logical_lines(path):
    """Lines with continuations joined, as (line number, text)."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise SizeError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        lines = spice.statements(text)
    except ValueError as error:
        raise SizeError(f"{path}:{error.args[0]}: continuation with no line before it") from None
    if not lines:
        raise SizeError(f"{path}: is empty")
    return lines


def read_netlist(path):
    """Subcircuits of a SPICE file by lower-case name."""
    subcircuits = {}
    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SizeError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise SizeError(f"{where}: .subckt with no name")
            current = Subcircuit(words[1], words[2:], where)
        elif head == ".ends":
            if current is None:
                raise SizeError(f"{where}: .ends with no .subckt")
            subcircuits[current.name.lower()] = current
            current = None
        elif head == ".end":
            break
        elif current is None:
            raise SizeError(f"{where}: '{words[0]}' outside a subcircuit")
        elif head[0] in "xm":
            first = next((index for index, word in enumerate(words) if "=" in word), len(words))
            plain, pairs = words[1:first], words[first:]
            if len(plain) < 2 or any("=" not in pair or pair.startswith("=") for pair in pairs):
                raise SizeError(f"{where}: device {words[0]} is not 'name nets model key=value ...'")
            params = {}
            for pair in pairs:
                key, _, text_value = pair.partition("=")
                params[key.lower()] = text_value
            current.devices.append(Device(words[0], plain[:-1], plain[-1], params, where))
        elif head[0] == "r":
            if len(words) != 4:
                raise SizeError(f"{where}: resistor {words[0]} is not 'name node node value'")
            value(words[3], where)
            current.resistors.append((words[1], words[2]))
        elif head[0] == "c":
            if len(words) != 4:
                raise SizeError(f"{where}: capacitor {words[0]} is not 'name node node value'")
            value(words[3], where)
        else:
            raise SizeError(f"{where}: cannot read '{text[:40]}'")
    if current is not None:
        raise SizeError(f"{path}: subcircuit {current.name} has no .ends")
    if not subcircuits:
        raise SizeError(f"{path}: holds no subcircuit")
    return subcircuits


def net_names(subcircuit):
    """Name every node by its net, joining the pieces that wiring resistors split."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for first, second in subcircuit.resistors:
        parent[root(first)] = root(second)
    names = {}
    for node in list(parent):
        piece = PIECE.match(node)
        names.setdefault(root(node), set()).add((piece[1] if piece else node).lower())
    for group in names.values():
        if len(group) > 1:
            raise SizeError(f"{subcircuit.where}: wiring resistors join the nets {', '.join(sorted(group))}")

    def name(node):
        if node in parent:
            return next(iter(names[root(node)]))
        piece = PIECE.match(node)
        return (piece[1] if piece else node).lower()

    return name


class Transistor:
    """One MOS device with its sizes in nm."""

    def __init__(self, device, name):
        where = f"{device.where}: {device.name}"
        if len(device.nets) != 4:
            raise SizeError(f"{where} has {len(device.nets)} nets, not drain gate source bulk")
        for key in ("w", "l"):
            if key not in device.params:
                raise SizeError(f"{where} has no {key.upper()}")
        self.name = device.name
        self.model = device.model.lower()
        self.nets = [name(net) for net in device.nets]
        self.width = value(device.params["w"], where) * 1e9
        self.length = value(device.params["l"], where) * 1e9
        fingers = value(device.params.get("ng", "1"), where)
        multiplier = value(device.params.get("m", "1"), where)
        if fingers < 1 or fingers != int(fingers) or multiplier < 1 or multiplier != int(multiplier):
            raise SizeError(f"{where} has ng={fingers:g} m={multiplier:g}, not whole counts")
        if self.width <= 0 or self.length <= 0:
            raise SizeError(f"{where} has W {self.width:g} nm and L {self.length:g} nm")
        self.fingers = int(fingers) * int(multiplier)
        self.finger_width = self.width / fingers
        self.total_width = self.width * multiplier

    def key(self):
        """Model, drain and source in either order, gate and bulk."""
        drain, gate, source, bulk = self.nets
        return (self.model, tuple(sorted((drain, source))), gate, bulk)


def transistors(subcircuit):
    """MOS devices of a subcircuit by their nets; other devices are counted."""
    name = net_names(subcircuit)
    found, others = {}, []
    for device in subcircuit.devices:
        if device.model.lower() in kit.DEVICES:
            transistor = Transistor(device, name)
            found.setdefault(transistor.key(), []).append(transistor)
        else:
            others.append(device.name)
    return found, others


def cell_of(path, cell):
    subcircuits = read_netlist(path)
    if cell.lower() not in subcircuits:
        raise SizeError(f"{path}: holds no subcircuit {cell} (found {', '.join(sorted(subcircuits))})")
    return subcircuits[cell.lower()]


def micrometres(value_nm):
    return f"{value_nm / 1000:.4g}"


def summary(group):
    """L, W per finger, finger count and total W of a set of devices."""
    lengths = "/".join(sorted({micrometres(one.length) for one in group}))
    widths = "/".join(sorted({micrometres(one.finger_width) for one in group}))
    fingers = sum(one.fingers for one in group)
    total = sum(one.total_width for one in group)
    return f"L {lengths} um, W {widths} um x {fingers} = {micrometres(total)} um"


def compare_group(view, extracted):
    """Differences of the devices on one set of nets, view against extracted."""
    names = "+".join(one.name for one in view)
    partners = " ".join(one.name for one in extracted)
    misses = []

    # Compare finger count and total W of the set
    count, count_found = sum(one.fingers for one in view), sum(one.fingers for one in extracted)
    if count != count_found:
        misses.append(f"{names}: finger count {count} in the view, {count_found} extracted ({partners})")
    total, total_found = sum(one.total_width for one in view), sum(one.total_width for one in extracted)
    if abs(total - total_found) > TOLERANCE_NM:
        misses.append(f"{names}: total W {micrometres(total)} um in the view, {micrometres(total_found)} um "
                      f"extracted ({partners})")

    # Match fingers one to one, in order of size
    def fingers(group):
        return sorted((one.length, one.finger_width, one.name) for one in group for _ in range(one.fingers))

    for (view_length, view_width, _), (length, width, partner) in zip(fingers(view), fingers(extracted)):
        if abs(view_length - length) > TOLERANCE_NM:
            misses.append(f"{names}: L {micrometres(view_length)} um in the view, {micrometres(length)} um "
                          f"in extracted {partner}")
        if abs(view_width - width) > TOLERANCE_NM:
            misses.append(f"{names}: W per finger {micrometres(view_width)} um in the view, "
                          f"{micrometres(width)} um in extracted {partner}")
    return list(dict.fromkeys(misses))


def check_cell(cell, extracted_path, view_path, out=print):
    """Compare the MOS devices of one cell; returns the misses as text."""
    view, view_others = transistors(cell_of(view_path, cell))
    extracted, extracted_others = transistors(cell_of(extracted_path, cell))
    if not view:
        raise SizeError(f"{view_path}: {cell} has no MOS device")
    if not extracted:
        raise SizeError(f"{extracted_path}: {cell} has no MOS device")
    out(f"{cell}: MOS devices, {sum(map(len, view.values()))} in {view_path} and "
        f"{sum(map(len, extracted.values()))} in {extracted_path}")
    if view_others or extracted_others:
        out(f"  not compared: {' '.join(view_others + extracted_others)}")

    misses = []
    for key in sorted(set(view) | set(extracted)):
        model, (drain, source), gate, bulk = key
        nets = f"{drain} {gate} {source} {bulk}"
        if key not in extracted:
            names = "+".join(one.name for one in view[key])
            misses.append(f"{names} ({model} {nets}) has no partner in {extracted_path}")
            continue
        if key not in view:
            names = " ".join(one.name for one in extracted[key])
            misses.append(f"extracted {names} ({model} {nets}) has no partner in {view_path}")
            continue
        found = compare_group(view[key], extracted[key])
        out(f"  {'+'.join(one.name for one in view[key])} on {nets}: {summary(view[key])}")
        out(f"    extracted {' '.join(one.name for one in extracted[key])}: {summary(extracted[key])}"
            + (" MISS" if found else ""))
        misses += found
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.checks.sizes",
                                     description="Hold each MOS device's W, L and finger count in an "
                                                 "extracted netlist equal to the cell's SPICE view.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice", help="extracted netlist")
    parser.add_argument("--view", default="build/cells/{cell}.spice", help="SPICE view")
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        extracted_path = args.extracted.format(cell=cell)
        view_path = args.view.format(cell=cell)
        try:
            misses = check_cell(cell, extracted_path, view_path)
        except SizeError as error:
            print(f"sizes: {error}", file=sys.stderr)
            failed = True
            continue
        for miss in misses:
            print(f"sizes: {miss}", file=sys.stderr)
        if misses:
            failed = True
        else:
            print(f"{cell}: sizes agree")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
