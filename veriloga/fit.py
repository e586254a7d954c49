"""Fit of the mirror's Verilog-A model to its extracted transistor level

    .venv/bin/python veriloga/fit.py --cell body_mirror_pmos --benches benches \
        --out veriloga/body_mirror_pmos.model
"""

import argparse
import math
import os
import re
import sys
import tempfile

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from javelin_bias import simulation  # noqa: E402
from javelin_bias import spec as specs  # noqa: E402
from javelin_bias.checks import veriloga  # noqa: E402

MODEL = os.path.join(ROOT, "veriloga", "body_mirror.va")
BOLTZMANN_V = 8.617333262e-5

# Reference points of the compliance and supply factors in the model, in V
COMPLIANCE_AT_V = 1.0
SUPPLY_AT_V = 1.2


class FitError(Exception):
    """A sweep that cannot be fitted."""


def waves(path, count):
    """The sweep and count waves of a wrdata file as arrays, of at least four points."""
    try:
        sweep, columns = veriloga.read_waves(path, count)
    except veriloga.ModelError as error:
        raise FitError(str(error))
    if len(sweep) < 4:
        raise FitError(f"{path} holds {len(sweep)} points")
    return numpy.array(sweep), [numpy.array(column) for column in columns]


def sweeps(cell, benches, netlist, corner, point, folder):
    """The dc, vout and supply waves of one corner on the transistor level."""
    lines = veriloga.header(*point)
    found = {}
    for bench in ("dc", "vout", "supply"):
        name = f"{bench}.txt"
        deck = veriloga.with_waves(veriloga.transistor_deck(os.path.join(benches, bench + ".sp"), lines, netlist),
                                   bench, name)
        where = os.path.join(folder, corner, bench)
        veriloga.run(deck, where, f"{cell} {bench} at {corner}")
        found[bench] = waves(os.path.join(where, name), len(veriloga.WAVES[bench].split()))
    return found


def fit_corner(found, spec, vdd, temp):
    """Parameters of the model at one corner's temperature."""
    isat = spec.isat_ua * 1e-6

    # Compliance: iout = A (1 + lam (vds - COMPLIANCE_AT_V)) over the vout sweep
    _, (supply, out, iout) = found["vout"]
    vds = supply - out
    slope, intercept = numpy.polyfit(vds, iout, 1)
    lam = slope / (intercept + slope * COMPLIANCE_AT_V)

    def comply(vds):
        return 1 + lam * (vds - COMPLIANCE_AT_V)

    # Supply: iout / comply = B (1 + sv (VDD - SUPPLY_AT_V)) over the supply sweep
    _, (supply, out, iout) = found["supply"]
    slope, intercept = numpy.polyfit(supply, iout / comply(supply - out), 1)
    sv = slope / (intercept + slope * SUPPLY_AT_V)

    # Input: the junction's current against the voltage across it, and the voltage against itot / isat
    _, (total, node, iout, probe, drawn, reference) = found["dc"]
    vin = vdd - node
    body = -probe
    channel = total - body
    useful = body > max(1e-13, 1e-3 * body.max())
    if useful.sum() >= 2:
        slope, intercept = numpy.polyfit(vin[useful], numpy.log(body[useful]), 1)
        nd = 1.0 / (slope * BOLTZMANN_V * (temp + 273.15))
    else:
        nd = 1.5
    nd = min(max(nd, 0.6), 4.5)
    x = total / isat
    vin_terms = numpy.polyfit(x, vin, 3)[::-1]

    # Pin the junction to the top of the sweep at the model's own voltage there, to which the current is
    # exponential, so that the body share at the top input is the transistor level's
    thermal = BOLTZMANN_V * (temp + 273.15)
    last = body[-1] if body[-1] > 1e-18 else 1e-18
    top = sum(term * x[-1] ** power for power, term in enumerate(vin_terms))
    lnisd = math.log(last / math.expm1(top / (nd * thermal)))

    # Copy gain over the channel current at the dc bench's output, half supply
    ratio = iout / channel / comply(vdd / 2) / (1 + sv * (vdd - SUPPLY_AT_V))
    basis = numpy.column_stack([numpy.ones_like(x), 1 / x, 1 / x ** 2, x])
    gain_terms, *_ = numpy.linalg.lstsq(basis, ratio, rcond=None)

    bias = -drawn - total - iout
    middle = int(numpy.argmin(abs(total - simulation.MID_POINT_UA * 1e-6)))
    return {"vin0": vin_terms[0], "vin1": vin_terms[1], "vin2": vin_terms[2], "vin3": vin_terms[3],
            "lnisd": lnisd, "nd": nd, "g0": gain_terms[0], "g1": gain_terms[1], "g2": gain_terms[2],
            "g3": gain_terms[3], "lam": lam, "sv": sv, "ibias": bias[middle], "viref": reference[0]}


def through_temperatures(values, temps):
    """p, p_t1 and p_t2 of p + p_t1 dT + p_t2 dT^2 through one value at each temperature, dT from 27 C."""
    offsets = [temp - 27.0 for temp in temps]
    matrix = numpy.array([[1.0, offset, offset * offset] for offset in offsets])
    return numpy.linalg.solve(matrix, numpy.array(values))


def ranges(path=MODEL):
    """Stated range of every parameter of the model."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*parameter real (\w+) = \S+ from [\[(](\S+):(\S+)[\])];", line)
            if match:
                found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return found


def card(cell, spec, fitted, temps):
    """The .model card of one form, every parameter inside its stated range."""
    stated = ranges()
    values = {"k": float(spec.k), "viref": fitted[temps.index(27.0)]["viref"]}
    for name in ("vin0", "vin1", "vin2", "vin3", "lnisd", "nd", "g0", "g1", "g2", "g3", "lam", "sv", "ibias"):
        value, first, second = through_temperatures([corner[name] for corner in fitted], temps)
        values.update({name: value, f"{name}_t1": first, f"{name}_t2": second})
    for name, value in values.items():
        low, high = stated[name]
        if not low <= value <= high:
            raise FitError(f"{name} = {value:.6g} lies outside its stated range of {low:g} to {high:g}")
    lines = [f"* {cell}, model card generated by veriloga/fit.py from its extracted netlist; do not edit",
             f".model {cell}_model {veriloga.MODULE}"]
    lines += [f"+ {name}={value:.8g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="veriloga/fit.py", description="Fit the model card of one form.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--spec", help="spec file of the form (default: the default spec object)")
    parser.add_argument("--benches", required=True, help="bench folder of the form")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        spec = specs.load(args.spec)
        if spec.cell != args.cell:
            raise FitError(f"the spec is that of {spec.cell}, not {args.cell}")
        netlist = os.path.join(args.extracted, args.cell + ".spice")
        points = veriloga.corners()
        fitted, temps = [], []
        with tempfile.TemporaryDirectory() as folder:
            for corner in veriloga.CORNERS:
                print(f"sweeping {args.cell} at {corner}")
                process, vdd, temp = points[corner]
                fitted.append(fit_corner(sweeps(args.cell, args.benches, netlist, corner, points[corner], folder),
                                         spec, vdd, temp))
                temps.append(temp)
        text = card(args.cell, spec, fitted, temps)
    except (FitError, veriloga.ModelError, specs.SpecError) as error:
        print(f"fit error: {error}", file=sys.stderr)
        return 2
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
