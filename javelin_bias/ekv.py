"""EKV model of the VDSAT generator"""

import argparse
import dataclasses
import functools
import math
import os
import shutil
import subprocess
import sys
import tempfile

from javelin_bias import kit as facts
from javelin_bias import simulation
from javelin_bias import spec as specs

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Bisection steps; 200 halvings reach the spacing of doubles on any bracket used here
STEPS = 200


class ModelError(specs.FieldError):
    """An argument of the model that cannot be used."""

    @property
    def argument(self):
        return self.field


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def interpolation(v):
    """F(v) = ln^2(1 + exp(v / 2)), the EKV interpolation function."""
    half = v / 2
    if half > 30:
        root = half + math.log1p(math.exp(-half))
    else:
        root = math.log1p(math.exp(half))
    return root * root


# Argument checks

def positive(argument, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(argument, f"garbled value {value!r}, a number is expected")
    if value <= 0:
        raise ModelError(argument, f"must be positive, got {value}")
    return float(value)


def corner_name(corner):
    if corner not in facts.CORNERS:
        raise ModelError("corner", f"'{corner}' is not a corner of {facts.KIT} (known: {', '.join(facts.CORNERS)})")
    return corner


def device_name(device, field="device", fitted=True):
    """A pMOS device of the kit, and with fitted one that kit.py holds EKV parameters of; field names the argument."""
    known = [name for name, entry in facts.DEVICES.items() if entry["kind"] == "pmos"]
    if fitted:
        known = [name for name in known if name in facts.EKV_PMOS]
    if not isinstance(device, str) or device not in known:
        if fitted:
            raise ModelError(field, f"the EKV model holds no parameters of {device!r} (known: {', '.join(known)})")
        raise ModelError(field, f"{device!r} is not a pMOS device of {facts.KIT} (known: {', '.join(known)})")
    return device


def parameters(corner, device="sg13_lv_pmos"):
    """EKV parameters of a pMOS device at a corner."""
    return facts.EKV_PMOS[device_name(device)][corner_name(corner)]


def specific_current(w_um, l_um, corner="tt", device="sg13_lv_pmos"):
    """Specific current in A of a device of total width w_um and length l_um."""
    w_um = positive("w_um", w_um)
    l_um = positive("l_um", l_um)
    return parameters(corner, device)["ispec_sq"] * w_um / l_um


def _bisect(function, low, high, argument):
    """Root of an increasing function between low and high."""
    if function(low) > 0 or function(high) < 0:
        raise ModelError(argument, "no solution inside the search range")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@dataclasses.dataclass(frozen=True)
class Generator:
    """Operating point of MB5 and MB6, voltages in V below VDD."""

    ratio: float
    vds: float
    pinch_off: float
    gate: float
    inversion: float
    formula: float


def solve_generator(m, n, current_a, w_um, l_um, corner="tt", temp_c=27.0, mb5="saturated",
                    device="sg13_lv_pmos"):
    """Solve the stack of MB5 and MB6 for IF/IR of MB6.

    MB6 is w_um by l_um of device, MB5 m times as wide, both with their well at VDD.
    MB5 carries current_a and MB6 (1 + n) times that. mb5 is "saturated"
    (no reverse current in MB5), "diode" (drain on gate, as drawn) or the
    drain-source voltage of MB5 in V.
    """
    m = positive("m", m)
    n = positive("n", n)
    current_a = positive("current", current_a)
    if mb5 not in ("saturated", "diode"):
        mb5 = positive("mb5", mb5)
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise ModelError("temp", f"garbled value {temp_c!r}, a number is expected")
    if temp_c <= -KELVIN:
        raise ModelError("temp", f"{temp_c} C is below absolute zero")
    fit = parameters(corner, device)
    thermal = thermal_voltage(temp_c)
    specific6 = specific_current(w_um, l_um, corner, device)
    specific5 = m * specific6
    load6 = (1 + n) * current_a / specific6
    load5 = current_a / specific5

    # Voltages are normalised to UT and measured down from VDD, the well of both devices
    def drain_source(pinch):
        """VDS of MB6 that carries (1 + n) I at a pinch-off voltage."""
        def excess(vds):
            return interpolation(pinch) - interpolation(pinch - vds) - load6
        return _bisect(excess, 0.0, pinch + 200.0, "current")

    def reverse5(pinch, vds):
        if mb5 == "saturated":
            return 0.0
        if mb5 == "diode":
            return interpolation(pinch - fit["slope"] * pinch - fit["vt0"] / thermal)
        return interpolation(pinch - vds - mb5 / thermal)

    def excess5(pinch):
        vds = drain_source(pinch)
        return interpolation(pinch - vds) - reverse5(pinch, vds) - load5

    # Bracket the pinch-off voltage above the least that carries MB6's current
    low = interpolation_root(load6) + 1e-9
    high = low + 1.0
    while excess5(high) < 0:
        high += 2 * (high - low)
        if high - low > 1e4:
            raise ModelError("current", "MB5 cannot carry the current at any gate voltage")
    pinch = _bisect(excess5, low, high, "current")
    vds = drain_source(pinch)
    ratio = interpolation(pinch) / interpolation(pinch - vds)
    return Generator(ratio=ratio, vds=vds * thermal, pinch_off=pinch * thermal,
                     gate=fit["slope"] * pinch * thermal + fit["vt0"],
                     inversion=interpolation(pinch), formula=1 + m * (1 + n))


def interpolation_root(value):
    """The v at which F(v) equals value."""
    root = math.sqrt(value)
    if root > 30:
        return 2 * (root + math.log1p(-math.exp(-root)))
    return 2 * math.log(math.expm1(root))


def units(spec):
    """Units of every device of a mirror spec; the model sizes MB1 to MB6.

    A spec whose generator the model cannot size raises SpecError naming the field.
    """
    counts = {"M1": spec.k * spec.j, "M2": spec.k * spec.j, "MB7": spec.j}
    try:
        counts.update(size_generator(spec))
    except ModelError as error:
        raise specs.SpecError(error.field, error.message) from None
    return counts


def generator_current_ua(spec):
    """Current of MB2 (I), set by the unit counts of MB2 and MB1."""
    counts = units(spec)
    return spec.iref_ua * counts["MB2"] / counts["MB1"]


def generator_device(spec):
    """The device of MB5 and MB6 of a spec, refused naming generator_device when the model lacks it."""
    return device_name(spec.generator_device, "generator_device")


def spec_generator(spec, corner="tt", temp_c=27.0, mb5="diode"):
    """Generator of a spec object at its own sizes and bias."""
    device = generator_device(spec)
    return solve_generator(spec.m, spec.n, generator_current_ua(spec) * 1e-6,
                           units(spec)["MB6"] * spec.unit_w_um, spec.unit_l_um, corner, temp_c, mb5, device)


# Largest count of nMOS units that the sizing search tries for MB2 and for MB1
SINK_SEARCH = 64
SIZING_TOLERANCE = 0.01


def replica_level(spec, corner="tt"):
    """Forward inversion level IF/IS of MB7, which is saturated and carries Isat / k."""
    device = device_name(spec.device)
    return spec.iref_ua * 1e-6 / specific_current(spec.j * spec.unit_w_um, spec.unit_l_um, corner, device)


def matched_current(spec, corner="tt", temp_c=27.0):
    """Current of MB5 that puts the forward level of MB6 at the level of MB7."""
    device = generator_device(spec)
    width = 2 * spec.j * spec.unit_w_um
    target = replica_level(spec, corner)

    def level(current):
        return solve_generator(spec.m, spec.n, current, width, spec.unit_l_um, corner, temp_c, "diode",
                               device).inversion

    # Bracket on a log scale, then bisect
    low = high = spec.iref_ua * 1e-6
    while level(low) > target:
        low /= 2
    while level(high) < target:
        high *= 2
    for _ in range(60):
        middle = math.sqrt(low * high)
        if level(middle) > target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


@functools.lru_cache(maxsize=64)
def size_generator(spec, corner="tt", temp_c=27.0, tolerance=SIZING_TOLERANCE):
    """Unit counts of MB1 to MB6 from the model.

    MB6 is 2 j units and MB5 m times that, by the unit rule. The nMOS sinks are
    the fewest whole units, even for a common centroid, with MB3 = n MB2 and
    MB1 = MB4, whose VDS of MB6 lies within tolerance of the VDS at the current
    that puts MB6 at the forward level of MB7.
    """
    tolerance = positive("tolerance", tolerance)
    device_name(spec.device)
    device = generator_device(spec)
    width = 2 * spec.j * spec.unit_w_um
    iref = spec.iref_ua * 1e-6

    def vds(current):
        return solve_generator(spec.m, spec.n, current, width, spec.unit_l_um, corner, temp_c, "diode", device).vds

    target = vds(matched_current(spec, corner, temp_c))
    candidates = []
    for mb2 in range(2, SINK_SEARCH + 1, 2):
        for mb1 in range(2, SINK_SEARCH + 1, 2):
            candidates.append((mb2 * (1 + spec.n) + 2 * mb1, mb2, mb1))
    candidates.sort()
    for _, mb2, mb1 in candidates:
        current = iref * mb2 / mb1
        deviation = vds(current) / target - 1
        if abs(deviation) <= tolerance:
            return {"MB1": mb1, "MB2": mb2, "MB3": spec.n * mb2, "MB4": mb1,
                    "MB5": 2 * spec.j * spec.m, "MB6": 2 * spec.j}
    raise ModelError("n", f"no sink sizing of up to {SINK_SEARCH} units per device puts VDS of MB6 "
                     f"within {tolerance * 100:g} % of {target * 1000:.1f} mV")


# Fit of the parameters

FIT_W_UM = 10.0
FIT_L_UM = 4.0
FIT_VDD = 1.2
FIT_RANGE = (0.1, 1.0)


def fit_deck(corner, device="sg13_lv_pmos"):
    corner_name(corner)
    device_name(device, fitted=False)
    return f"""EKV fit of {device} at {corner}, written by javelin_bias.ekv
.lib {facts.DEVICES[device]["corners"]} mos_{corner}
.temp 27
Vdd vdd 0 {FIT_VDD}
Vg g 0 {FIT_VDD}
Vd d 0 0
XM1 d g vdd vdd {device} w={FIT_W_UM}u l={FIT_L_UM}u ng=1
.control
dc Vg {FIT_VDD} 0 -0.005
let id = -i(Vdd)
wrdata transfer.txt id
.endc
.end
"""


def run_ngspice(deck, files, workdir):
    """Run one deck in workdir and return the text of the files it writes."""
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice", "ngspice is not on PATH")
    simulation.write_spiceinit(workdir, error=ModelError)
    with open(os.path.join(workdir, "run.sp"), "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, PDK=facts.KIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, env=environment,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise ModelError("ngspice", f"exit {result.returncode}: {result.stderr.strip()[-400:]}")
    texts = {}
    for name in files:
        path = os.path.join(workdir, name)
        if not os.path.isfile(path):
            raise ModelError("ngspice", f"the run wrote no {name}")
        with open(path) as handle:
            texts[name] = handle.read()
    return result.stdout, texts


def read_columns(text, count, name):
    """Rows of wrdata output, each with count numbers."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(name, f"line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != count:
            raise ModelError(name, f"line {number} has {len(values)} columns, {count} expected")
        rows.append(values)
    if not rows:
        raise ModelError(name, "holds no rows")
    return rows


def fit_transfer(points, temp_c=27.0):
    """Slope, VT0 and specific current per square from (VSG, ID) points in saturation."""
    thermal = thermal_voltage(temp_c)
    used = [(vsg, current) for vsg, current in points if FIT_RANGE[0] <= vsg <= FIT_RANGE[1]]
    if len(used) < 10:
        raise ModelError("transfer", f"{len(used)} points inside {FIT_RANGE[0]} to {FIT_RANGE[1]} V, 10 needed")
    if any(current <= 0 for _, current in used):
        raise ModelError("transfer", "a drain current is not positive")

    def error(slope, vt0):
        logs = [math.log(current) - math.log(interpolation((vsg - vt0) / slope / thermal)) for vsg, current in used]
        scale = sum(logs) / len(logs)
        return math.sqrt(sum((value - scale) ** 2 for value in logs) / len(logs)), math.exp(scale)

    # Search a coarse grid, then refine around the best point
    best = None
    slope_step, vt0_step = 0.02, 0.01
    slopes = [1.0 + slope_step * index for index in range(31)]
    vt0s = [0.1 + vt0_step * index for index in range(61)]
    for _ in range(4):
        for slope in slopes:
            for vt0 in vt0s:
                rms, ispec = error(slope, vt0)
                if best is None or rms < best[0]:
                    best = (rms, slope, vt0, ispec)
        slope_step, vt0_step = slope_step / 5, vt0_step / 5
        slopes = [max(1.0, best[1] + slope_step * index) for index in range(-6, 7)]
        vt0s = [best[2] + vt0_step * index for index in range(-6, 7)]
    rms, slope, vt0, ispec = best
    return {"slope": slope, "vt0": vt0, "ispec_sq": ispec * FIT_L_UM / FIT_W_UM, "rms_log": rms}


def fit_corner(corner, workdir, device="sg13_lv_pmos"):
    _, texts = run_ngspice(fit_deck(corner, device), ["transfer.txt"], workdir)
    rows = read_columns(texts["transfer.txt"], 2, "transfer.txt")
    return fit_transfer([(FIT_VDD - vg, current) for vg, current in rows])


# Check against ngspice on MB6

# Corner, temperature in C and supply in V of each check run
CHECK_POINTS = (("tt", 27.0, 1.2), ("ss", -40.0, 0.9), ("ff", 125.0, 1.32))
CHECK_VDS = (0.2, 0.4, 0.6)
CHECK_CASES = ((4, 4), (4, 3))
CHECK_TOLERANCE = 0.05


def _case_spec(spec, m, n):
    try:
        return dataclasses.replace(spec, m=m, n=n)
    except specs.SpecError as error:
        raise ModelError(error.field, error.message) from None


def check_deck(spec, corner, temp_c, vdd, cases=CHECK_CASES, vds_values=CHECK_VDS):
    """Deck with one generator per case and two saturated copies of MB6 per drain-source voltage.

    The forward copy has its source at VDD and the reverse copy its source at a
    buffered VX; both share the gate VC and the well VDD of MB6. Each case also
    holds a twin of the reverse copy with its drain on its source.
    """
    corner_name(corner)
    positive("vdd", vdd)
    for vds in vds_values:
        positive("vds", vds)
    device = generator_device(spec)
    mb6 = units(spec)["MB6"]
    width, length = mb6 * spec.unit_w_um, spec.unit_l_um
    copy = f"{device} w={width:g}u l={length:g}u ng={mb6}"
    lines = [f"MB6 check of the EKV model on {device} at {corner}, written by javelin_bias.ekv",
             f".lib {facts.DEVICES[device]['corners']} mos_{corner}",
             f".temp {temp_c:g}",
             f"Vdd vdd 0 {vdd:g}"]
    measures = []
    for m, n in cases:
        case = _case_spec(spec, m, n)
        tag = f"m{m}n{n}"
        current = generator_current_ua(case)
        mb5 = units(case)["MB5"]
        lines += [f"* Generator, m = {m}, n = {n}",
                  f"XMB6_{tag} vx_{tag} vc_{tag} vdd vdd {copy}",
                  f"XMB5_{tag} vc_{tag} vc_{tag} vx_{tag} vdd {device} w={mb5 * spec.unit_w_um:g}u "
                  f"l={length:g}u ng={mb5}",
                  f"Ib2_{tag} vc_{tag} 0 {current:.6g}u",
                  f"Ib3_{tag} vx_{tag} 0 {n * current:.6g}u",
                  f"Ex_{tag} sx_{tag} 0 vx_{tag} 0 1"]

        # Read the copies at their sources, because at 125 C the drain junctions leak up to a fifth
        # of the reverse current, and more at a larger VDS. The forward copy's source sits on the
        # well. The source junction of the reverse copy is biased by VDS of MB6, so the leak of a
        # twin with its drain on its source, which carries no channel current, is subtracted.
        lines += [f"XZ_{tag} sx_{tag} vc_{tag} sz_{tag} vdd {copy}",
                  f"VZ_{tag} sx_{tag} sz_{tag} 0"]
        for index, vds in enumerate(vds_values):
            point = f"{tag}_{index}"
            lines += [f"XF_{point} df_{point} vc_{tag} sf_{point} vdd {copy}",
                      f"VSF_{point} vdd sf_{point} 0",
                      f"VF_{point} vdd df_{point} {vds:g}",
                      f"XR_{point} dr_{point} vc_{tag} sr_{point} vdd {copy}",
                      f"VSR_{point} sx_{tag} sr_{point} 0",
                      f"VR_{point} sx_{tag} dr_{point} {vds:g}"]
            measures.append(f"let ratio_{point} = i(VSF_{point}) / (i(VSR_{point}) - i(VZ_{tag}))")
            measures.append(f'echo "ratio {tag} {vds:g} = $&ratio_{point}"')
        measures.append(f"let vds_{tag} = v(vdd) - v(vx_{tag})")
        measures.append(f'echo "vds {tag} = $&vds_{tag}"')
        measures.append(f"let vds5_{tag} = v(vx_{tag}) - v(vc_{tag})")
        measures.append(f'echo "vds5 {tag} = $&vds5_{tag}"')
    lines += [".control", "op"] + measures + [".endc", ".end", ""]
    return "\n".join(lines)


def read_check(text, cases=CHECK_CASES, vds_values=CHECK_VDS):
    """Ratios, VDS of MB6 and VDS of MB5 from the output of a check deck."""
    ratios, vds6, vds5 = {}, {}, {}
    for m, n in cases:
        tag = f"m{m}n{n}"
        for vds in vds_values:
            ratios[(m, n, vds)] = _figure(text, f"ratio {tag} {vds:g}")
        vds6[(m, n)] = _figure(text, f"vds {tag}")
        vds5[(m, n)] = _figure(text, f"vds5 {tag}")
    return ratios, vds6, vds5


def _figure(text, name):
    prefix = name + " = "
    values = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
    if len(values) != 1:
        raise ModelError("ngspice", f"{len(values)} lines of '{name}' in the output, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise ModelError("ngspice", f"'{name}' is not a number: {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError("ngspice", f"'{name}' is {value}, a positive number is expected")
    return value


def judge(measured, expected, tolerance=CHECK_TOLERANCE):
    """Relative deviation of a measured ratio and whether it lies within tolerance."""
    measured = positive("measured", measured)
    expected = positive("expected", expected)
    deviation = measured / expected - 1
    return deviation, abs(deviation) <= tolerance


def run_check(spec, workdir, points=CHECK_POINTS, cases=CHECK_CASES, vds_values=CHECK_VDS, report=print):
    """Simulate the check decks and hold each ratio to the model; return the records."""
    records = []
    for corner, temp_c, vdd in points:
        folder = os.path.join(workdir, f"{corner}_{temp_c:g}")
        os.makedirs(folder, exist_ok=True)
        report(f"running the MB6 check at {corner}, {temp_c:g} C, {vdd:g} V")
        output, _ = run_ngspice(check_deck(spec, corner, temp_c, vdd, cases, vds_values), [], folder)
        ratios, vds6, vds5 = read_check(output, cases, vds_values)
        for m, n in cases:
            case = _case_spec(spec, m, n)
            model = spec_generator(case, corner, temp_c)
            for vds in vds_values:
                deviation, ok = judge(ratios[(m, n, vds)], model.ratio)
                records.append({"corner": corner, "temp": temp_c, "vdd": vdd, "m": m, "n": n, "vds": vds,
                                "measured": ratios[(m, n, vds)], "model": model.ratio,
                                "deviation": deviation, "ok": ok,
                                "vds_mb6": vds6[(m, n)], "vds_model": model.vds,
                                "vds_mb5": vds5[(m, n)], "vds_mb5_model": model.gate - model.vds})
    return records


# Command line

def _positive_number(argument):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{argument}: garbled value {text!r}, a number is expected") from None
        if not math.isfinite(value) or value <= 0:
            raise argparse.ArgumentTypeError(f"{argument}: must be positive, got {text}")
        return value
    return parse


def main(argv=None):
    # Read the spec first, because its fields are the defaults of the other arguments
    first = argparse.ArgumentParser(add_help=False)
    first.add_argument("--spec")
    known, _ = first.parse_known_args(argv)
    try:
        defaults = specs.MirrorSpec.from_toml(known.spec) if known.spec else specs.MirrorSpec()
    except specs.SpecError as error:
        print(f"ekv error: {error}", file=sys.stderr)
        return 2
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.ekv",
                                     description="Solve the VDSAT generator with the EKV model.")
    parser.add_argument("--spec", help="spec file with a [mirror] table (default: the default spec object)")
    parser.add_argument("--m", type=_positive_number("m"), default=defaults.m,
                        help="MB5 over MB6 (default: that of the spec)")
    parser.add_argument("--n", type=_positive_number("n"), default=defaults.n,
                        help="MB3 over MB2 (default: that of the spec)")
    parser.add_argument("--current-ua", type=_positive_number("current"), default=None,
                        help="current of MB5 in uA (default: 2 IREF / (1 + n) of the default spec)")
    parser.add_argument("--w-um", type=_positive_number("w_um"), default=None,
                        help="total width of MB6 in um (default: the spec's two units)")
    parser.add_argument("--l-um", type=_positive_number("l_um"), default=defaults.unit_l_um,
                        help="length of MB5 and MB6 in um")
    parser.add_argument("--corner", default="tt", help="process corner (default tt)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C (default 27)")
    parser.add_argument("--mb5", default="saturated",
                        help="saturated (default), diode (drain on gate, as drawn) or the VDS of MB5 in V")
    parser.add_argument("--device", default=defaults.generator_device,
                        help="pMOS device of MB5 and MB6 (default sg13_lv_pmos)")
    parser.add_argument("--check", action="store_true",
                        help="hold IF/IR of MB6 measured with ngspice to the model at three corners, "
                             "with the generator of the spec on the device")
    parser.add_argument("--fit", action="store_true",
                        help="fit the EKV parameters of the device at every corner with ngspice")
    args = parser.parse_args(argv)

    try:
        if args.fit:
            return print_fit(device_name(args.device, fitted=False))
        if args.check:
            device_name(args.device)
            return print_check(dataclasses.replace(defaults, generator_device=args.device))
        device_name(args.device)
        corner_name(args.corner)
        current = args.current_ua if args.current_ua is not None else 2 * defaults.iref_ua / (1 + args.n)
        width = args.w_um if args.w_um is not None else units(defaults)["MB6"] * defaults.unit_w_um
        mb5 = args.mb5
        if mb5 not in ("saturated", "diode"):
            try:
                mb5 = float(mb5)
            except ValueError:
                raise ModelError("mb5", f"garbled value {mb5!r}, saturated, diode or a voltage is expected") from None
        result = solve_generator(args.m, args.n, current * 1e-6, width, args.l_um, args.corner, args.temp, mb5,
                                 args.device)
    except (ModelError, specs.SpecError) as error:
        print(f"ekv error: {error}", file=sys.stderr)
        return 2
    print(f"IF/IR = {result.ratio:.3f}")
    print(f"VDS of MB6 = {result.vds * 1000:.1f} mV")
    print(f"pinch-off voltage = {result.pinch_off * 1000:.1f} mV")
    print(f"IF/IS of MB6 = {result.inversion:.4g}")
    return 0


def print_check(spec):
    print(f"MB5 and MB6 on {spec.generator_device}, units {units(spec)}")
    with tempfile.TemporaryDirectory() as workdir:
        records = run_check(spec, workdir)
    print("corner  temp  vdd    m  n  vds   measured  model    deviation")
    for record in records:
        print(f"{record['corner']:<6} {record['temp']:>5g} {record['vdd']:<5g} {record['m']:>2} {record['n']:>2}  "
              f"{record['vds']:<4g} {record['measured']:>9.3f} {record['model']:>8.3f} "
              f"{record['deviation'] * 100:>+8.2f} %{'' if record['ok'] else '  outside 5 %'}")
    for record in records:
        if record["vds"] == CHECK_VDS[0]:
            print(f"VDS of MB6 at {record['corner']}, m = {record['m']}, n = {record['n']}: "
                  f"ngspice {record['vds_mb6'] * 1000:.1f} mV, model {record['vds_model'] * 1000:.1f} mV")
    for record in records:
        if record["vds"] == CHECK_VDS[0]:
            print(f"VDS of MB5 at {record['corner']}, m = {record['m']}, n = {record['n']}: "
                  f"ngspice {record['vds_mb5'] * 1000:.1f} mV, model {record['vds_mb5_model'] * 1000:.1f} mV")
    failed = sum(not record["ok"] for record in records)
    print(f"{len(records) - failed} of {len(records)} ratios within {CHECK_TOLERANCE * 100:g} % of the model")
    return 1 if failed else 0


def print_fit(device):
    print(f"# Fitted by python -m javelin_bias.ekv --fit --device {device}")
    print(f"EKV_{device.removeprefix('sg13_').upper()} = {{")
    for corner in facts.CORNERS:
        with tempfile.TemporaryDirectory() as workdir:
            fit = fit_corner(corner, workdir, device)
        print(f"    \"{corner}\": {{\"slope\": {fit['slope']:.4f}, \"vt0\": {fit['vt0']:.4f}, "
              f"\"ispec_sq\": {fit['ispec_sq']:.4e}}},  # rms {fit['rms_log'] * 100:.1f} % in ln(ID)")
    print("}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
