"""Device bound of the body-driven input device"""

import argparse
import csv
import dataclasses
import math
import os
import shutil
import subprocess
import sys

from javelin_bias import ekv
from javelin_bias import kit as facts
from javelin_bias import simulation
from javelin_bias import spec as specs
from javelin_bias.study import figures

GENERATOR = "javelin_bias.bound"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Swept sizes in um: widths by decades from 10 um to 30 mm, lengths from the least to 8 um
WIDTHS_UM = (10.0, 30.0, 100.0, 300.0, 1000.0, 3000.0, 10000.0, 30000.0)
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
FINGER_UM = 10.0

# Edge voltages of the sweep in mV: from the lowest up to the generator's, in steps
EDGE_LOW_MV = 50.0
EDGE_STEP_MV = 10.0

# Temperatures in C and supplies in V of the specification's grid
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (0.9, 1.2, 1.32)
BODY_TEMP = 125.0

# Rows the table answers, with their limits from the specification
ROWS = ("input_voltage", "ratio_error", "body_current")

# A deck that runs this long has hung
DECK_TIMEOUT_S = 3600

class BoundError(specs.FieldError):
    """A bound that cannot be computed, with the field or point that stopped it."""


class Unreached(BoundError):
    """A size that never carries the input current inside the swept range, with what it did give."""

    def __init__(self, field, message, partial):
        super().__init__(field, message)
        self.partial = partial


# Argument checks

def device_name(device):
    if device not in facts.DEVICES or facts.DEVICES[device]["kind"] != "pmos":
        known = ", ".join(name for name, data in facts.DEVICES.items() if data["kind"] == "pmos")
        raise BoundError("device", f"'{device}' is not a pMOS device of {facts.KIT} (known: {known})")
    return device


def corner_name(corner):
    if corner not in facts.CORNERS:
        raise BoundError("corner", f"'{corner}' is not a corner of {facts.KIT} (known: {', '.join(facts.CORNERS)})")
    return corner


def positive(field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BoundError(field, f"garbled value {value!r}, a number is expected")
    if value <= 0:
        raise BoundError(field, f"must be positive, got {value}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Size:
    """One swept point: total width and length in um, and the edge voltage at each temperature in V."""

    w_um: float
    l_um: float
    edge: str
    edges_v: tuple

    def __post_init__(self):
        positive("w_um", self.w_um)
        positive("l_um", self.l_um)
        if len(self.edges_v) != len(TEMPS):
            raise BoundError("edge_mv", f"{len(self.edges_v)} edge voltages, one for each of {len(TEMPS)} "
                                        "temperatures expected")
        for value in self.edges_v:
            positive("edge_mv", value)

    @property
    def fingers(self):
        return max(1, math.ceil(self.w_um / FINGER_UM - 1e-9))


def lengths(device):
    """Swept lengths of a device, from its least."""
    least = facts.DEVICES[device_name(device)]["model_l_um"][0]
    return (least,) + tuple(length for length in LENGTHS_UM if length > least)


# Edge that the generator sets

def generator_edges(spec):
    """VDS of MB6 in V at each corner and temperature, from the EKV model of the spec's generator."""
    try:
        return {(corner, temp): ekv.spec_generator(spec, corner, temp).vds
                for corner in facts.CORNERS for temp in TEMPS}
    except (ekv.ModelError, specs.SpecError) as error:
        raise BoundError(error.field, f"the generator of the spec cannot be solved: {error.message}") from None


def edge_floor(spec, temp_c):
    """UT ln(1 + m(1 + n)) in V, the least edge that the generator can set."""
    return ekv.thermal_voltage(temp_c) * math.log(1 + spec.m * (1 + spec.n))


def swept_edges_mv(generator):
    """Edge voltages of the sweep in mV, from EDGE_LOW_MV up to the generator's highest."""
    top = max(generator.values()) * 1000
    count = math.ceil((top - EDGE_LOW_MV) / EDGE_STEP_MV - 1e-9)
    return [EDGE_LOW_MV + EDGE_STEP_MV * index for index in range(max(0, count) + 1)]


def sizes(device, generator, widths=WIDTHS_UM, lengths_um=None):
    """Every swept size at one corner: the edge sweep and the generator's edge."""
    lengths_um = lengths_um or lengths(device)
    result = []
    for w_um in widths:
        for l_um in lengths_um:
            for edge_mv in swept_edges_mv(generator):
                result.append(Size(w_um, l_um, f"{edge_mv:g}", (edge_mv / 1000,) * len(TEMPS)))
            highest = tuple(max(value for (_, temp), value in generator.items() if temp == wanted) for wanted in TEMPS)
            result.append(Size(w_um, l_um, "generator", highest))
    return result


def corner_sizes(all_sizes, generator_by_corner, corner):
    """The sizes of one corner, with the generator's edge of that corner."""
    edges = tuple(generator_by_corner[(corner, temp)] for temp in TEMPS)
    return [dataclasses.replace(size, edges_v=edges) if size.edge == "generator" else size for size in all_sizes]


# Deck

def kit_folder():
    return simulation.kit_folder("models/cornerMOSlv.lib", error=BoundError)


# Sweeps of the deck: the common gate of the edge copies, and the voltage across the input copies
GATE_SWEEP = (-0.5, 3.0, 0.002)
INPUT_STEP_UA = 0.5

# Largest difference in V between the gate that the deck sets and the one read from its sweep
GATE_TOLERANCE = 1e-4


def bound_deck(device, corner, points, raw, isat_ua=5.0, imax_ua=50.0, temps=TEMPS, supplies=SUPPLIES, kit=None):
    """One deck for one corner with every size as its own two copies.

    The edge copy holds drain and body of M1 at VDD minus the edge voltage
    while a common gate voltage is swept. The deck measures the gate at which
    M1 carries the saturation current and sets the gate of the input copy to
    it. The input copy (M1 with drain and body tied, M2 at half supply) is
    then swept in input current at each supply, through both the saturation
    current and the maximum input. Every sweep is one plot of the raw file:
    for each temperature the gate sweep, then the input sweep of each supply.
    Nothing in the deck closes a loop, so every point converges from the one
    before, and no copy carries more than the maximum input.
    """
    device_name(device)
    corner_name(corner)
    kit = kit or kit_folder()
    isat_ua = positive("isat_ua", isat_ua)
    imax_ua = positive("imax_ua", imax_ua)
    if not points:
        raise BoundError("sizes", "at least one size is needed")
    if not temps or not supplies:
        raise BoundError("grid", "at least one temperature and one supply are needed")
    for supply in supplies:
        positive("vdd", supply)
    library = facts.DEVICES[device]["corners"]
    low, high, step = GATE_SWEEP

    # Every voltage is taken from VDD, so VDD sits at the highest supply throughout
    lines = [f"Device bound of {device} at {corner}, generated by {GENERATOR}",
             f".lib {kit}/models/{library} mos_{corner}",
             # The leakage of the 30 mm pairs at -40 C never settles within the default 1 pA, and every
             # stepping method then fails. 1 nA adds 20 % to the 5 nA that reltol allows at 5 uA.
             ".option abstol=1e-9",
             f"Vdd vdd 0 {max(supplies):g}",
             f"Vgs vdd gs {low:g}",
             "Vu u 0 0",
             f"Vhs vdd hs {supplies[0] / 2:g}"]
    saves = []
    for index, size in enumerate(points):
        geometry = f"w={size.w_um:g}u l={size.l_um:g}u ng={size.fingers}"
        lines += [f"* Size {index}: W {size.w_um:g} um, L {size.l_um:g} um, edge {size.edge}",
                  f"Ve{index} vdd b{index} {size.edges_v[0]:.6g}",
                  f"Vd{index} d{index} b{index} 0",
                  f"XA1_{index} d{index} gs vdd b{index} {device} {geometry}"]
        saves.append(f"i(vd{index})")
        lines += [f"Vg{index} vdd g{index} 0",
                  f"XB1_{index} p{index} g{index} vdd q{index} {device} {geometry}",
                  f"Vp{index} p{index} q{index} 0",
                  f"XB2_{index} r{index} g{index} vdd q{index} {device} {geometry}",
                  f"Vr{index} r{index} hs 0",
                  f"Bi{index} q{index} 0 I = v(u) * 1e-6"]
        saves += [f"v(g{index})", f"v(q{index})", f"i(vp{index})", f"i(vr{index})"]

    lines.append(".save v(vdd)")
    lines += [f"+ {vector}" for vector in saves]
    lines += [".control", simulation.ONE_THREAD]
    lines += [f"pre_osdi {kit}/osdi/{name}.osdi" for name in simulation.OSDI]
    lines.append("set appendwrite")
    for position, temp in enumerate(temps):
        lines += [f"* {temp:g} C", f"option temp = {temp:g}"]
        for index, size in enumerate(points):
            if len(set(size.edges_v)) > 1:
                lines.append(f"alter ve{index} dc = {size.edges_v[position]:.6g}")
        lines += [f"dc Vgs {low:g} {high:g} {step:g}", f"write {raw}"]
        for index in range(len(points)):
            lines += [f"meas dc vsg{index} when i(vd{index})={isat_ua * 1e-6:.6g}",
                      f"alter vg{index} dc = vsg{index}"]
        for supply in supplies:
            lines += [f"alter vhs dc = {supply / 2:g}", f"dc Vu {INPUT_STEP_UA:g} {imax_ua:g} {INPUT_STEP_UA:g}", f"write {raw}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(text, folder, raw="bound.raw"):
    """Run one deck in folder with one thread; a failed run raises BoundError."""
    if shutil.which("ngspice") is None:
        raise BoundError("ngspice", "ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, raw)
    if os.path.exists(path):
        os.remove(path)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK=facts.KIT)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=DECK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BoundError("ngspice", f"the deck in {folder} ran past {DECK_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise BoundError("ngspice", f"the deck in {folder} exited with {result.returncode}; see {folder}/run.log")
    return path


# Raw output

def read_plots(path):
    """Plots of a binary ngspice raw file, each a mapping of vector name to its values."""
    import numpy

    if not os.path.isfile(path):
        raise BoundError("raw", f"raw file {path} does not exist")
    with open(path, "rb") as handle:
        data = handle.read()
    plots = []
    position = 0
    while position < len(data):
        where = f"raw file {path}, plot {len(plots) + 1}"
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise BoundError("raw", f"{where}: the header is cut short")
            line = data[position:end].decode("ascii", "replace")
            position = end + 1
            if line.startswith("Binary:"):
                break
            key, colon, value = line.partition(":")
            if not colon:
                raise BoundError("raw", f"{where}: header line {line!r} is not read")
            if key != "Variables":
                header[key] = value.strip()
                continue
            try:
                count = int(header["No. Variables"])
            except (KeyError, ValueError):
                raise BoundError("raw", f"{where}: no variable count before the variables") from None
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split() if end >= 0 else []
                if len(fields) < 3:
                    raise BoundError("raw", f"{where}: a variable line is garbled")
                position = end + 1
                names.append(fields[1].lower())
        if header.get("Flags", "").split()[:1] != ["real"]:
            raise BoundError("raw", f"{where}: flags {header.get('Flags')!r} are not real")
        if not names:
            raise BoundError("raw", f"{where}: no variables")
        try:
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise BoundError("raw", f"{where}: no point count") from None
        size = 8 * points * len(names)
        if position + size > len(data):
            raise BoundError("raw", f"{where}: the values are cut short")
        values = numpy.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
        values = values.reshape(points, len(names))
        position += size
        plots.append({"name": header.get("Plotname", ""),
                      "vectors": {name: values[:, index] for index, name in enumerate(names)}})
    if not plots:
        raise BoundError("raw", f"raw file {path} holds no plot")
    return plots


def read_raw(path, count, temps=TEMPS, supplies=SUPPLIES, imax_ua=50.0):
    """Sweeps of every size at every temperature and supply.

    Returns {(temp, supply): [per size: (gate sweep, input sweep)]}, where the
    gate sweep maps vsg and id to arrays and the input sweep maps vsd, iin,
    drain, iout and gate. A raw file that is
    missing, cut short, short of plots, points or vectors, or not finite
    raises BoundError.
    """
    import numpy

    plots = read_plots(path)
    expected = len(temps) * (1 + len(supplies))
    if len(plots) != expected:
        raise BoundError("raw", f"raw file {path} holds {len(plots)} plots, {expected} expected")
    low, high, step = GATE_SWEEP
    gate_points = round((high - low) / step) + 1

    def vector(plot, number, name, points):
        where = f"raw file {path}, plot {number}"
        if name not in plot["vectors"]:
            raise BoundError("raw", f"{where}: vector {name} is missing")
        values = plot["vectors"][name]
        if len(values) != points:
            raise BoundError("raw", f"{where}: vector {name} has {len(values)} points, {points} expected")
        if not numpy.all(numpy.isfinite(values)):
            raise BoundError("raw", f"{where}: vector {name} is not finite")
        return values

    result = {}
    for position, temp in enumerate(temps):
        first = position * (1 + len(supplies))
        gate_plot = plots[first]
        gate_sweep = vector(gate_plot, first + 1, "v(v-sweep)", gate_points)
        for number, supply in enumerate(supplies):
            input_plot = plots[first + 1 + number]
            input_points = round(imax_ua / INPUT_STEP_UA)
            plot_number = first + 2 + number
            iin = vector(input_plot, plot_number, "v(v-sweep)", input_points) * 1e-6
            vdd = vector(input_plot, plot_number, "v(vdd)", input_points)
            sizes_read = []
            for index in range(count):
                gate = {"vsg": gate_sweep, "id": vector(gate_plot, first + 1, f"i(vd{index})", gate_points)}
                swept = {"vsd": vdd - vector(input_plot, plot_number, f"v(q{index})", input_points),
                         "iin": iin,
                         "drain": vector(input_plot, plot_number, f"i(vp{index})", input_points),
                         "iout": vector(input_plot, plot_number, f"i(vr{index})", input_points),
                         "gate": float(vdd[0] - vector(input_plot, plot_number, f"v(g{index})", input_points)[0])}
                sizes_read.append((gate, swept))
            result[(temp, supply)] = sizes_read
    return result


def crossing(xs, ys, target):
    """First x at which y rises to target, interpolated in ln(y), with its index and fraction; None if never.

    A y within 1 ppb below the target counts, because a swept source lands on its end point only to
    within rounding.
    """
    for index in range(1, len(ys)):
        if ys[index] >= target * (1 - 1e-9):
            low, high = ys[index - 1], ys[index]
            if low > 0 and high > low:
                share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            elif high > low:
                share = (target - low) / (high - low)
            else:
                share = 1.0
            share = min(1.0, max(0.0, share))
            return xs[index - 1] + share * (xs[index] - xs[index - 1]), index, share
    return None


def _at(values, index, share):
    return values[index - 1] + share * (values[index] - values[index - 1])


def point_figures(gate, swept, size, isat_ua, imax_ua, supply, where):
    """Figures of one size at one corner, temperature and supply.

    The copy error is read where the input copy carries the saturation
    current, which puts M1 at the edge with the gate of the edge copy.
    """
    isat = isat_ua * 1e-6
    imax = imax_ua * 1e-6
    name = f"W {size.w_um:g} um, L {size.l_um:g} um, edge {size.edge}"
    found = crossing(gate["vsg"], gate["id"], isat)
    if found is None:
        raise Unreached("sizes", f"{where}: {name} never carries {isat_ua:g} uA at the edge with up to "
                                 f"{gate['vsg'][-1]:g} V on the gate", {})
    vsg = found[0]
    if abs(swept["gate"] - vsg) > GATE_TOLERANCE:
        raise BoundError("sizes", f"{where}: the deck set the gate of {name} to {swept['gate']:.5f} V, "
                                  f"but its sweep gives {vsg:.5f} V")
    low = crossing(swept["vsd"], swept["iin"], isat)
    if low is None or low[0] > supply:
        raise Unreached("sizes", f"{where}: {name} never reaches {isat_ua:g} uA with up to {supply:g} V "
                                 "across it", {"vsg_mv": float(vsg) * 1000})
    edge, index, share = low
    partial = {"vsg_mv": float(vsg) * 1000, "edge_mv": float(edge) * 1000,
               "copy_error_pct": abs(float(_at(swept["iout"], index, share)) / isat - 1) * 100}
    high = crossing(swept["vsd"], swept["iin"], imax)
    if high is None or high[0] > supply:
        raise Unreached("sizes", f"{where}: {name} never reaches {imax_ua:g} uA with up to {supply:g} V "
                                 "across it", partial)
    vsd, index, share = high
    return {**partial,
            "vin_mv": float(vsd) * 1000,
            "ratio_error_max_pct": abs(float(_at(swept["iout"], index, share)) / imax - 1) * 100,
            "body_pct": (imax - float(_at(swept["drain"], index, share))) / imax * 100}


# Worst over corners

def worst(points, figure, temps=None):
    """Greatest value of a figure with where it lies.

    points is a list of (corner, temp, supply, figures). Points that lack the
    figure are passed over, and ties keep the first.
    """
    best = None
    for corner, temp, supply, values in points:
        if temps is not None and temp not in temps:
            continue
        if figure not in values:
            continue
        if best is None or values[figure] > best["value"]:
            best = {"value": values[figure], "corner": corner, "temp": temp, "vdd": supply}
    if best is None:
        raise BoundError("points", f"no point gives {figure}")
    return best


def limits(root=ROOT):
    """Limits of the three rows from the specification."""
    try:
        rows, _ = figures.read_rows(root)
    except figures.FigureError as error:
        raise BoundError("limits", str(error)) from None
    found = {row["name"]: row["max"] for row in rows if row["name"] in ROWS}
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise BoundError("limits", f"the specification has no row {missing[0]}")
    return found


def table_row(device, size, points, generator_edges_mv, row_limits):
    """One row of the table from the points of one size over every corner.

    A size that never reaches the input at some point has no input voltage,
    fails rows 1 and 2, and names the first such point in its note.
    """
    unreached = [point for point in points if "unreached" in point[3]]
    row = {"device": device, "w_um": f"{size.w_um:g}", "l_um": f"{size.l_um:g}", "edge_mv": size.edge,
           **{f"edge_{_temp_label(temp)}_mv": f"{value:.1f}" for temp, value in generator_edges_mv.items()}}

    def figure(name, temps=None, digits=2):
        try:
            point = worst(points, name, temps)
        except BoundError:
            return None, ""
        return point, f"{point['value']:.{digits}f}"

    vin, row["vin_50ua_mv"] = figure("vin_mv", digits=1)
    row["vin_worst_at"] = "" if vin is None else _where(vin)
    copy, row["copy_error_5ua_pct"] = figure("copy_error_pct")
    row["copy_worst_at"] = "" if copy is None else _where(copy)
    ratio, row["ratio_error_50ua_pct"] = figure("ratio_error_max_pct")
    body, row["body_share_50ua_125c_pct"] = figure("body_pct", (BODY_TEMP,))
    if unreached:
        row["vin_50ua_mv"] = ""
        row["vin_worst_at"] = ""
    reached = not unreached and vin is not None
    row["meets_input_voltage"] = _yes(reached and vin["value"] <= row_limits["input_voltage"])
    row["meets_ratio_error"] = _yes(reached and copy is not None and ratio is not None
                                    and max(copy["value"], ratio["value"]) <= row_limits["ratio_error"])
    body_missing = any(point[1] == BODY_TEMP for point in unreached)
    row["meets_body_current"] = _yes(body is not None and not body_missing
                                     and body["value"] <= row_limits["body_current"])
    row["note"] = "" if not unreached else unreached[0][3]["unreached"]
    return row


def _temp_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def _where(point):
    return f"{point['corner']} {point['temp']:g} C {point['vdd']:g} V"


def _yes(flag):
    return "yes" if flag else "no"


# Hand calculation of the body swing

SWING_VSD = 0.6
SWING_GATE = (0.0, 0.8, 0.002)
SWING_BODY_STEP = 0.01


def swing_deck(device, corner, w_um, l_um, temp_c, raw, vsd=SWING_VSD, kit=None):
    """Gate sweep of one device at three body voltages around VSB = 0, drain held at vsd."""
    device_name(device)
    corner_name(corner)
    kit = kit or kit_folder()
    size = Size(positive("w_um", w_um), positive("l_um", l_um), "none", (1.0,) * len(TEMPS))
    vsd = positive("vsd", vsd)
    low, high, step = SWING_GATE
    library = facts.DEVICES[device]["corners"]
    return "\n".join([
        f"Body swing of {device} at {corner}, generated by {GENERATOR}",
        f".lib {kit}/models/{library} mos_{corner}",
        f".temp {temp_c:g}",
        "Vdd vdd 0 1.2",
        f"Vsg vdd g {low:g}",
        "Vsb vdd b 0",
        f"Vsd vdd d {vsd:g}",
        f"XM1 d g vdd b {device} w={size.w_um:g}u l={size.l_um:g}u ng={size.fingers}",
        ".save i(vsd)",
        ".control",
        simulation.ONE_THREAD,
        *[f"pre_osdi {kit}/osdi/{name}.osdi" for name in simulation.OSDI],
        f"dc Vsg {low:g} {high:g} {step:g} Vsb {-SWING_BODY_STEP:g} {SWING_BODY_STEP:g} {SWING_BODY_STEP:g}",
        f"write {raw}",
        ".endc",
        ".end",
        ""])


def read_swing(path):
    """Drain current over the gate sweep at VSB of -step, 0 and +step, from the raw file."""
    plot = read_plots(path)[0]["vectors"]
    if "i(vsd)" not in plot:
        raise BoundError("raw", f"raw file {path} has no vector i(vsd)")
    currents = [-float(value) for value in plot["i(vsd)"]]
    low, high, step = SWING_GATE
    count = round((high - low) / step) + 1
    if len(currents) != 3 * count:
        raise BoundError("raw", f"raw file {path} holds {len(currents)} points, {3 * count} expected")
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise BoundError("raw", f"raw file {path} holds a drain current that is not finite and positive")
    gates = [low + step * index for index in range(count)]
    return gates, [currents[index * count:(index + 1) * count] for index in range(3)]


def swing(gates, curves, temp_c, body_step=SWING_BODY_STEP):
    """Gate slope, slope factor, simulated body swing and n UT ln(10) / (n - 1), all at VSB = 0.

    The point is the gate voltage of least gate slope, which lies in weak
    inversion. Slopes are in V per decade of drain current.
    """
    reverse, zero, forward = curves
    best = None
    for index in range(1, len(gates) - 1):
        decades = math.log10(zero[index + 1]) - math.log10(zero[index - 1])
        if decades <= 0:
            continue
        slope = (gates[index + 1] - gates[index - 1]) / decades
        if best is None or slope < best[0]:
            best = (slope, index)
    if best is None:
        raise BoundError("swing", "the drain current never rises with the gate")
    slope, index = best
    thermal = ekv.thermal_voltage(temp_c)
    factor = slope / (thermal * math.log(10))
    if factor <= 1:
        raise BoundError("swing", f"slope factor {factor:.4f} is not above 1")
    decades = math.log10(forward[index]) - math.log10(reverse[index])
    if decades <= 0:
        raise BoundError("swing", "the drain current does not rise with forward body bias")
    return {"vsg": gates[index], "current": zero[index], "gate_slope": slope, "slope_factor": factor,
            "body_swing": 2 * body_step / decades, "formula": factor * thermal * math.log(10) / (factor - 1)}


def hand_check(device, workdir, corner="tt", temp_c=27.0, w_um=None, l_um=1.0):
    """Body swing of the widest device against n UT ln(10) / (n - 1)."""
    folder = os.path.join(workdir, "swing")
    raw = os.path.abspath(os.path.join(folder, "swing.raw"))
    deck = swing_deck(device, corner, w_um or WIDTHS_UM[-1], l_um, temp_c, raw)
    gates, curves = read_swing(run_deck(deck, folder, "swing.raw"))
    return swing(gates, curves, temp_c)


# The whole bound

def _report(text):
    print(text, flush=True)


def run_bound(device, spec, workdir, widths=WIDTHS_UM, lengths_um=None, corners=facts.CORNERS, cores=1,
              report=_report):
    """The table of one device over every size, worst over the corners, cores decks at a time."""
    from concurrent.futures import ThreadPoolExecutor

    device_name(device)
    for corner in corners:
        corner_name(corner)
    for width in widths:
        positive("w_um", width)
    row_limits = limits()
    generator = generator_edges(spec)
    swept = sizes(device, generator, widths, lengths_um)
    edge_list = ", ".join(f"{value:g}" for value in swept_edges_mv(generator))
    report(f"{device}: {len(swept)} sizes, edges of {edge_list} mV and the generator's")

    def corner_points(corner):
        folder = os.path.join(workdir, device, corner)
        members = corner_sizes(swept, generator, corner)
        raw = run_deck(bound_deck(device, corner, members, os.path.abspath(os.path.join(folder, "bound.raw")),
                                  spec.isat_ua, spec.input_max_ua), folder)
        found = [[] for _ in members]
        for (temp, supply), values in read_raw(raw, len(members), imax_ua=spec.input_max_ua).items():
            where = f"{device} at {corner}, {temp:g} C, {supply:g} V"
            for index, (gate, sweep) in enumerate(values):
                try:
                    figures = point_figures(gate, sweep, members[index], spec.isat_ua, spec.input_max_ua, supply,
                                            where)
                except Unreached as error:
                    figures = dict(error.partial, unreached=error.message)
                found[index].append((corner, temp, supply, figures))
        os.remove(raw)
        report(f"{device} at {corner}: done")
        return found

    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        results = list(pool.map(corner_points, corners))
    points = [[point for result in results for point in result[index]] for index in range(len(swept))]

    edges_mv = {temp: max(generator[(corner, temp)] for corner in corners) * 1000 for temp in TEMPS}
    rows = []
    for index, size in enumerate(swept):
        used = edges_mv if size.edge == "generator" else {temp: value * 1000 for temp, value in zip(TEMPS, size.edges_v)}
        rows.append(table_row(device, size, points[index], used, row_limits))
    return rows


def write_table(rows, path, command):
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    with open(path + ".tmp", "w", newline="") as handle:
        handle.write(f"# generated by {GENERATOR} ({command}); do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    os.replace(path + ".tmp", path)


def write_swing(check, device, path):
    """The hand calculation as a one-row table."""
    row = {"device": device, "corner": "tt", "temp_c": 27, "w_um": f"{WIDTHS_UM[-1]:g}", "l_um": 1,
           "vsd_v": f"{SWING_VSD:g}", "vsg_mv": f"{check['vsg'] * 1000:.0f}",
           "drain_ua": f"{check['current'] * 1e6:.4g}", "gate_slope_mv": f"{check['gate_slope'] * 1000:.2f}",
           "slope_factor": f"{check['slope_factor']:.4f}", "body_swing_mv": f"{check['body_swing'] * 1000:.2f}",
           "formula_mv": f"{check['formula'] * 1000:.2f}",
           "difference_pct": f"{(check['body_swing'] / check['formula'] - 1) * 100:.2f}"}
    write_table([row], path, "make bound")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.bound",
                                     description="Bound of the input device over every size, worst over the corners.")
    parser.add_argument("--device", default="sg13_lv_pmos", help="pMOS device of the input pair")
    parser.add_argument("--spec", help="TOML file of the MirrorSpec whose generator sets the edge (default sizing)")
    parser.add_argument("--out", default="studies/out_of_reach", help="folder of the table")
    parser.add_argument("--work", default="build/bound", help="folder of the decks and raw files")
    parser.add_argument("--cores", type=int, default=1, help="decks run at once (default 1)")
    args = parser.parse_args(argv)
    try:
        device_name(args.device)
        spec = specs.MirrorSpec.from_toml(args.spec) if args.spec else specs.MirrorSpec()
        check = hand_check(args.device, os.path.join(args.work, args.device))
        print(f"{args.device} at tt, 27 C, W {WIDTHS_UM[-1]:g} um, L 1 um: gate slope "
              f"{check['gate_slope'] * 1000:.1f} mV per decade, n {check['slope_factor']:.4f}, body swing "
              f"{check['body_swing'] * 1000:.1f} mV per decade against n UT ln(10) / (n - 1) = "
              f"{check['formula'] * 1000:.1f} mV", flush=True)
        rows = run_bound(args.device, spec, args.work, cores=args.cores)
    except (BoundError, specs.SpecError) as error:
        print(f"bound error: {error}", file=sys.stderr)
        return 2
    write_swing(check, args.device, os.path.join(args.out, f"swing_{args.device}.csv"))
    path = os.path.join(args.out, f"bound_{args.device}.csv")
    write_table(rows, path, "make bound")
    print(f"wrote {path}: {len(rows)} sizes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
