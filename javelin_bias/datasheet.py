"""Datasheets of the mirror forms from a sign-off run"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tempfile
import tomllib

from javelin_bias import kit, netlist
from javelin_bias import spec as specs
from javelin_bias.checks import veriloga
from javelin_bias.study import figures

GENERATOR = "javelin_bias.datasheet"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Largest relative difference of a figure between a committed datasheet and a new run
TOLERANCE = 1e-3

# Pins of the mirror, beside the direction and use that the cell description holds
PIN_TEXT = {
    "VDD": "supply, {vdd_min:g} to {vdd_max:g} V",
    "VSS": "ground: substrate and nMOS sources",
    "IREF": "bias current Isat / k = {iref:.3g} uA flowing into the pin",
    "IN": "mirror input, {input_min:g} to {input_max:g} uA drawn out of the pin",
    "BODY": "well of M1 and M2, tied to IN at the level above",
    "OUT": "mirror output, current sourced from the pin",
}

WHERE = re.compile(r"^(?P<corner>tt|ss|ff|sf|fs)(?: temp=(?P<temp>-?[\d.]+))?(?: vdd=(?P<vdd>[\d.]+))?"
                   r"(?: sample \d+)?(?:, (?P<note>.+))?$")
ROW_LINE = re.compile(r"^   \* - (?P<row>\w+)$")


class DatasheetError(Exception):
    """A sign-off run that a datasheet cannot be written from, naming the row or file."""


# Sign-off output
def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} does not exist; make signoff writes it")
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error})")
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path} holds no figures")
    return report


def row_value(report, row, path):
    """The worst value of a row in report.json."""
    key = f"spec.{row}"
    if key not in report["figures"]:
        raise DatasheetError(f"{path} has no figure of the row {row}")
    value = report["figures"][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: the figure of the row {row} is {value!r}, not a number")
    return float(value)


def read_values(path):
    """Values of every row at every point, as signoff's spec/values.csv lists them."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path} does not exist; make signoff writes it")
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise DatasheetError(f"{path} has no row, where and value columns")
    values = {}
    for line, entry in enumerate(rows, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}, line {line}: the value {entry['value']!r} of {entry['row']} is not a number")
        values.setdefault(entry["row"], []).append((entry["where"], value))
    return values


def worst_point(values, row, value, path):
    """Corner, temperature and supply of the point at which a row takes its worst value, each None where the
    point does not name it, as for the area of the layout."""
    for where, found in values.get(row, []):
        if math.isclose(found, value, rel_tol=1e-9, abs_tol=1e-12):
            match = WHERE.match(where)
            if match:
                return match.group("corner"), match.group("temp"), match.group("vdd")
            if re.search(r"\b(temp|vdd)=", where):
                raise DatasheetError(f"{path}: the point '{where}' of {row} cannot be read")
            return None, None, None
    raise DatasheetError(f"{path} lists no point of the row {row} at its worst value {value:g}")


def point_text(row, point, corners):
    """Corner, temperature and supply of a worst point as table cells; a corner's own value where the row's
    grid does not set it, and the supply bench's sweep."""
    corner, temp, vdd = point
    if corner is None:
        return ["", "", ""]
    own = corners.get(corner, {})
    temp = f"{temp} C" if temp else f"{own['temp']:g} C" if "temp" in own else ""
    if row["figure"].startswith("supply."):
        vdd = "swept"
    else:
        vdd = f"{vdd} V" if vdd else f"{own['vdd']:g} V" if "vdd" in own else ""
    return [corner, temp, vdd]


def margin(row, value):
    """Relative margin of a value against the row's limit, positive where the row is met."""
    if "max" in row:
        return (row["max"] - value) / abs(row["max"]) if row["max"] else -value
    if "min" in row:
        return (value - row["min"]) / abs(row["min"]) if row["min"] else value
    raise DatasheetError(f"the row {row['name']} has no limit")


def margin_text(row, value):
    """The margin as a percentage; a row whose limit is 0 has none."""
    if not row.get("max", row.get("min")):
        return ""
    return f"{margin(row, value) * 100 + 0.0:.1f} %"


def limit_text(row):
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def attempts(row):
    """Best figure and worst point of each attempt record that a row out of reach names."""
    found = []
    for path in row.get("out_of_reach", []):
        try:
            with open(os.path.join(ROOT, path)) as handle:
                record = json.load(handle)
            found.append((path, float(record["best"]), record["worst_at"]))
        except (OSError, ValueError, KeyError) as error:
            raise DatasheetError(f"the attempt record {path} of the row {row['name']} cannot be read ({error})")
    return found


def attempt_point(at):
    """Corner, temperature, supply and input of an attempt's worst point."""
    words = [str(at.get("corner", ""))]
    for key, unit in (("temp", "C"), ("vdd", "V"), ("current_ua", "uA")):
        if key in at:
            words.append(f"{float(at[key]):g} {unit}")
    return ", ".join(words)


# Plots
def sweeps(cell, benches, netlist_path, folder):
    """dc and vout waves of the extracted netlist at tt and the two extreme corners."""
    points = veriloga.corners()
    found = {}
    for corner in veriloga.CORNERS:
        lines = veriloga.header(*points[corner])
        for bench in ("dc", "vout"):
            name = f"{bench}.txt"
            deck = veriloga.with_waves(veriloga.transistor_deck(os.path.join(benches, bench + ".sp"), lines,
                                                                netlist_path), bench, name)
            where = os.path.join(folder, corner, bench)
            veriloga.run(deck, where, f"{cell} {bench} at {corner}")
            found[(corner, bench)] = veriloga.read_waves(os.path.join(where, name),
                                                         len(veriloga.WAVES[bench].split()))[1]
    return points, found


def samples(run_folder, point):
    """ratio_pct of every mismatch sample of the mc bench at one point of a sign-off run."""
    corner, temp, vdd = point
    prefix = f"{corner}_temp_{temp}_vdd_{vdd}_sample_"
    folder = os.path.join(run_folder, "spec", "mc")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder} does not exist; make signoff writes it")
    values = []
    for name in sorted(os.listdir(folder)):
        if name.startswith(prefix):
            path = os.path.join(folder, name, "run.log")
            try:
                with open(path) as handle:
                    match = re.search(r"^ratio_pct = (\S+)$", handle.read(), re.M)
            except OSError:
                raise DatasheetError(f"{path} cannot be read")
            if not match:
                raise DatasheetError(f"{path} prints no ratio_pct")
            values.append(float(match.group(1)))
    if not values:
        raise DatasheetError(f"{folder} holds no sample of {corner}, {temp} C, {vdd} V")
    return values


def draw(cell, rows, points, waves, mismatch, worst, out):
    """The four plots of a datasheet as PNG files in out; their names."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise DatasheetError("matplotlib is not installed; pip install -e . installs it into .venv")

    limits = {row["name"]: row for row in rows}
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    names = {}

    def finish(figure, axes, name, title):
        axes.set_title(title)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        path = os.path.join(out, f"{cell}_{name}.png")
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        names[name] = os.path.basename(path)

    def label(corner):
        process, vdd, temp = points[corner]
        return f"{process}, {vdd:g} V, {temp:g} C"

    # Copy ratio against the input
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner in veriloga.CORNERS:
        total, _, iout, *_ = waves[(corner, "dc")]
        axes.plot([value * 1e6 for value in total], [o / i for o, i in zip(iout, total)], "o-",
                  color=colours[corner], label=label(corner))
    bound = limits["ratio_error"]["max"] / 100
    for level in (1 + bound, 1 - bound):
        axes.axhline(level, color="black", linestyle="--", linewidth=1)
    axes.axhline(1 + bound, color="black", linestyle="--", linewidth=1, label=f"ratio error {bound * 100:g} %")
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("Iout / Iin")
    finish(figure, axes, "ratio", f"{cell}: copy ratio, output at half supply")

    # Input voltage against the input
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner in veriloga.CORNERS:
        total, node, *_ = waves[(corner, "dc")]
        vdd = points[corner][1]
        axes.plot([value * 1e6 for value in total], [(vdd - value) * 1000 for value in node], "o-",
                  color=colours[corner], label=label(corner))
    axes.axhline(limits["input_voltage"]["max"], color="black", linestyle="--", linewidth=1,
                 label=f"input voltage {limits['input_voltage']['max']:g} mV")
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("VDD - V(IN) (mV)")
    finish(figure, axes, "input", f"{cell}: voltage across the input device")

    # Output current against the voltage across M2
    figure, axes = pyplot.subplots(figsize=(6, 4))
    droop = limits["compliance"]["max"] / 100
    for corner in veriloga.CORNERS:
        supply, out_node, iout = waves[(corner, "vout")]
        across = [s - o for s, o in zip(supply, out_node)]
        axes.plot(across, [value * 1e6 for value in iout], "-", color=colours[corner], label=label(corner))
        axes.axhline(iout[-1] * 1e6 * (1 - droop), color=colours[corner], linestyle="--", linewidth=1)
    axes.plot([], [], color="black", linestyle="--", linewidth=1, label=f"compliance {droop * 100:g} % below half supply")
    axes.set_xlabel("voltage across M2 (V)")
    axes.set_ylabel("output current (uA)")
    finish(figure, axes, "output", f"{cell}: output current at 50 uA in")

    # Mismatch samples at the worst point
    figure, axes = pyplot.subplots(figsize=(6, 4))
    mean = sum(mismatch) / len(mismatch)
    axes.hist(mismatch, bins=12, color="tab:gray", edgecolor="black", label=f"{len(mismatch)} samples")
    spread = 3 * limits["mismatch"]["max"]
    for level in (mean - spread, mean + spread):
        axes.axvline(level, color="black", linestyle="--", linewidth=1)
    axes.axvline(mean + spread, color="black", linestyle="--", linewidth=1, label=f"mean +- {spread:.3g} % (3 sigma)")
    corner, temp, vdd = worst
    axes.set_xlabel("Iout / Iin at 25 uA (%)")
    axes.set_ylabel("samples")
    finish(figure, axes, "mismatch", f"{cell}: mismatch at {corner}, {temp} C, {vdd} V")
    return names


# Text
def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def number(value):
    return f"{value:.5g}"


def corner_table(root, config):
    """Supply and temperature of each corner of a configuration's limits."""
    path = os.path.join(root, "signoff", f"{config}.limits.toml")
    try:
        with open(path, "rb") as handle:
            return {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read ({error})")


def render(config, spec, cell, rows, report, report_path, values, values_path, commit, plots):
    """The datasheet of one form as reStructuredText."""
    description = netlist.describe(spec)[cell]
    title = f"Datasheet: {cell}"
    lines = [f".. {cell} datasheet, generated by {GENERATOR} from {report_path}; do not edit", "",
             title, "=" * len(title), "",
             f"``{cell}`` is an adaptively biased body-driven current mirror in pMOS form on {spec.device}. "
             f"It copies an input current of {spec.input_min_ua:g} to {spec.input_max_ua:g} uA from IN to OUT "
             f"with the wells of its pair on BODY, which the level above ties to IN, so that the input current "
             f"forward-biases the well of the input device until it carries the current. The figures below come "
             f"from ``signoff run signoff/{config}.toml`` at commit {commit}, on the netlist that signoff extracts "
             f"from the layout with wire resistance and capacitance.", ""]

    # Pins
    lines += ["Pins", "----", ""]
    fields = {"vdd_min": spec.vdd_min, "vdd_max": spec.vdd_max, "iref": spec.iref_ua, "input_min": spec.input_min_ua,
              "input_max": spec.input_max_ua}
    body = [[port, description["pins"][port]["direction"], description["pins"][port]["use"],
             PIN_TEXT[port].format(**fields)] for port in description["ports"]]
    lines.append(table(["Pin", "Direction", "Use", "Description"], body))

    # Specification
    lines += ["Specification", "-------------", "",
              "Each row gives its worst value over the five corners and every point of its grid, the point at which "
              "it is taken, and its margin, (limit - value) / limit for an upper limit and (value - limit) / limit "
              "for a lower one, positive where the row is met. A row whose limit is 0 has no margin.", ""]
    body, reach = [], []
    corners = corner_table(ROOT, config)
    for row in rows:
        value = row_value(report, row["name"], report_path)
        point = worst_point(values, row["name"], value, values_path)
        status = "met" if margin(row, value) >= 0 else "not met"
        if row.get("stretch"):
            status += " (stretch)"
        if row.get("out_of_reach"):
            status += " (out of reach)"
            reach.append((row, attempts(row)))
        body.append([row["name"], f"{row.get('about', '')}", f"{limit_text(row)} {row.get('unit', '')}".strip(),
                     f"{number(value)} {row.get('unit', '')}".strip()] + point_text(row, point, corners) + [margin_text(row, value), status])
    lines.append(table(["Row", "Figure", "Limit", "Worst", "Corner", "Temperature", "Supply", "Margin", "Status"],
                       body))
    if reach:
        lines += ["Rows out of reach", "-----------------", "",
                  "These rows are set by the input device itself. The sizing study made three recorded attempts at "
                  "each, and the best figure of each attempt is given at its worst point.", ""]
        body = []
        for row, found in reach:
            for path, best, at in found:
                body.append([row["name"], f"``{path}``", f"{best:.4g} {row.get('unit', '')}".strip(),
                             attempt_point(at)])
        lines.append(table(["Row", "Attempt record", "Best", "Worst point"], body))

    # Plots
    lines += ["Curves", "------", "",
              "The curves come from the dc and vout testbenches at tt, ss and ff, each at its corner's supply and "
              "temperature, on the netlist that ``signoff extract`` took from the drawn layout when the datasheet "
              "was written. The histogram holds the mismatch samples of the mc testbench in the sign-off run, at "
              "the worst point of the mismatch row.", ""]
    for name in ("ratio", "input", "output", "mismatch"):
        lines += [f".. image:: {plots[name]}", f"   :alt: {name}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def figures_of(text, path):
    """Worst value of each row in the specification table of a datasheet."""
    section = re.search(r"^Specification\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.M | re.S)
    if not section:
        raise DatasheetError(f"{path} has no Specification section")
    rows = re.split(r"^   \* - ", section.group(1), flags=re.M)[1:]
    found = {}
    for entry in rows:
        lines = entry.rstrip("\n").split("\n")
        cells = [lines[0]] + [line[len("     - "):] for line in lines[1:] if line.startswith("     - ")]
        if cells[0] == "Row":
            continue
        if len(cells) < 4:
            raise DatasheetError(f"{path}: the row {cells[0]} has no worst value")
        try:
            found[cells[0]] = float(cells[3].split()[0])
        except (ValueError, IndexError):
            raise DatasheetError(f"{path}: the worst value '{cells[3]}' of the row {cells[0]} is not a number")
    if not found:
        raise DatasheetError(f"{path}: the Specification table holds no row")
    return found


def compare(committed, built):
    """Rows whose worst value differs between two datasheets by more than TOLERANCE, or is in one only."""
    problems = []
    for name in sorted(set(committed) | set(built)):
        if name not in built or name not in committed:
            problems.append(f"{name} is in {'the committed' if name in committed else 'the new'} datasheet only")
            continue
        scale = max(abs(committed[name]), abs(built[name]))
        if scale and abs(committed[name] - built[name]) / scale > TOLERANCE:
            problems.append(f"{name}: {built[name]:g} in the new run against {committed[name]:g}")
    return problems


def form_of(config):
    for device, form in kit.FORMS.items():
        if form["signoff"] == config:
            return form["cell"]
    raise DatasheetError(f"{config} is not the configuration of a mirror form")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.datasheet", description="Write or compare datasheets.")
    parser.add_argument("--config", help="sign-off configuration of one form, such as mirror")
    parser.add_argument("--spec", help="spec file of the form (default: the default spec object)")
    parser.add_argument("--benches", help="bench folder of the form")
    parser.add_argument("--run", help="signoff's folder of the run (default build/signoff/CONFIG)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--commit", help="the commit of the run, as the datasheet names it")
    parser.add_argument("--out", default="build/datasheet")
    parser.add_argument("--compare", nargs=2, metavar=("COMMITTED", "BUILT"),
                        help="compare the figures of two datasheets instead")
    args = parser.parse_args(argv)
    try:
        if args.compare:
            texts = []
            for path in args.compare:
                try:
                    with open(path) as handle:
                        texts.append(figures_of(handle.read(), path))
                except OSError:
                    raise DatasheetError(f"{path} does not exist")
            problems = compare(*texts)
            for problem in problems:
                print(f"FAIL {problem}")
            print(f"{'FAIL' if problems else 'PASS'} datasheet {args.compare[0]}: {len(texts[0])} rows, "
                  f"{len(problems)} differ by more than {TOLERANCE * 100:g} % from {args.compare[1]}")
            return 1 if problems else 0
        if not (args.config and args.benches and args.commit):
            raise DatasheetError("--config, --benches and --commit are needed to write a datasheet")
        spec = specs.load(args.spec)
        cell = form_of(args.config)
        if spec.cell != cell:
            raise DatasheetError(f"the spec is that of {spec.cell}, not {cell}")
        run = args.run or os.path.join("build", "signoff", args.config)
        report_path = os.path.join(run, "report.json")
        values_path = os.path.join(run, "spec", "values.csv")
        report = read_report(report_path)
        values = read_values(values_path)
        rows, _ = figures.read_spec(ROOT, args.config)
        worst = worst_point(values, "mismatch", row_value(report, "mismatch", report_path), values_path)
        os.makedirs(args.out, exist_ok=True)
        with tempfile.TemporaryDirectory() as folder:
            points, waves = sweeps(cell, args.benches, os.path.join(args.extracted, cell + ".spice"), folder)
        plots = draw(cell, rows, points, waves, samples(run, worst), worst, args.out)
        text = render(args.config, spec, cell, rows, report, report_path, values, values_path, args.commit, plots)
    except (DatasheetError, veriloga.ModelError, figures.FigureError, specs.SpecError) as error:
        print(f"datasheet error: {error}", file=sys.stderr)
        return 2
    path = os.path.join(args.out, f"datasheet_{cell}.rst")
    netlist.write_all({path: text})
    return 0


if __name__ == "__main__":
    sys.exit(main())
