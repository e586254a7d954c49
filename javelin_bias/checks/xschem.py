"""xschem netlists against the SPICE views and the bench decks"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile

from javelin_bias import kit, netlist, simulation

SETUP = os.path.join(os.path.dirname(__file__), "xschem_netgen.tcl")

# Point of the bench comparison, and the largest difference of a printed figure, in percent
PROCESS, TEMP, VDD = "tt", 27, 1.2
TOLERANCE_PCT = 0.01

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")

# xschem exits 0 when it cannot open the schematic of a subcircuit or find a symbol, and then writes the
# subcircuit empty or leaves the instance out, so these lines of its log are faults too
LOG_FAULT = re.compile(r"\berror\b|unable to open|not found", re.I)


class XschemError(Exception):
    """A netlist, log or run that the check cannot read."""


def read(path, what):
    if not os.path.exists(path):
        raise XschemError(f"{what} {path} is missing")
    with open(path) as handle:
        return handle.read()


def log_errors(path):
    """Lines of an xschem log that report a fault; a missing log raises XschemError."""
    return [line.strip() for line in read(path, "xschem log").splitlines() if LOG_FAULT.search(line)]


def joined_lines(text):
    """Lines of a netlist, each + line joined to the line that it continues."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_ports(text, name, path):
    """Ports of the subcircuit name in a netlist, in order; xschem continues a long line on + lines."""
    for line in joined_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise XschemError(f"{path} holds no .subckt {name}")


def empty_subckts(text):
    """Subcircuits of a netlist that hold no element; netgen takes such a one for a black box and matches it."""
    empty, name, elements = [], None, 0
    for line in joined_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) >= 2:
            name, elements = fields[1], 0
        elif word == ".ends" and name is not None:
            if elements == 0:
                empty.append(name)
            name = None
        elif name is not None and not word.startswith("."):
            elements += 1
    return empty


def netgen_match(name, first, second, folder):
    """Problems that netgen finds between two netlists of one cell; none when they match uniquely."""
    left, right = os.path.join(folder, "view.spice"), os.path.join(folder, "xschem.spice")
    shutil.copyfile(first, left)
    shutil.copyfile(second, right)
    report = os.path.join(folder, "netgen.out")
    try:
        run = subprocess.run(["netgen", "-batch", "lvs", f"{left} {name}", f"{right} {name}", SETUP, report],
                             capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise XschemError("netgen is not on PATH")
    except subprocess.TimeoutExpired:
        raise XschemError(f"netgen did not finish on {name} in 120 s")
    if run.returncode != 0 or not os.path.exists(report):
        raise XschemError(f"netgen failed on {name}: {(run.stderr or run.stdout).strip()[-300:]}")
    return judge_netgen(read(report, "netgen report"))


def judge_netgen(text):
    """Problems in a netgen report: anything but a unique match without property errors."""
    problems = []
    if "Final result: Circuits match uniquely." not in text:
        final = [line.strip() for line in text.splitlines() if line.startswith("Final result")]
        problems.append(final[-1] if final else "netgen printed no final result")
    for line in text.splitlines():
        if re.match(r"^\s+\w+ circuit1: .* circuit2: ", line):
            problems.append("property " + line.strip())
    if "property errors" in text and not any(problem.startswith("property") for problem in problems):
        problems.append("netgen found property errors")
    return problems


def match_cell(name, view, drawn, log, folder):
    """Problems of one cell's xschem netlist against its SPICE view."""
    errors = log_errors(log)
    if errors:
        return [f"xschem reported: {line}" for line in errors]
    drawn_text = read(drawn, "xschem netlist")
    ports = subckt_ports(read(view, "SPICE view"), name, view)
    drawn_ports = subckt_ports(drawn_text, name, drawn)
    problems = [f"xschem wrote the subcircuit {subckt} with no element" for subckt in empty_subckts(drawn_text)]
    if ports != drawn_ports:
        problems.append(f"ports {' '.join(drawn_ports)} in place of {' '.join(ports)}")
    return problems + netgen_match(name, view, drawn, folder)


# Bench figures
def figures(text, what):
    """Figures that a run printed as name = number; a figure that is not a number raises XschemError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise XschemError(f"{what} printed {match.group(1)} = {match.group(2)}, which is not a number")
        if value != value:
            raise XschemError(f"{what} printed {match.group(1)} = nan")
        found[match.group(1)] = value
    return found


def compare(committed, drawn, tolerance_pct=TOLERANCE_PCT):
    """Problems between the figures of the committed bench and of xschem's netlist, with the largest difference."""
    problems = []
    if not committed:
        problems.append("the committed bench printed no figure")
    for name in sorted(set(committed) | set(drawn)):
        if name not in drawn:
            problems.append(f"{name} is missing from the xschem bench")
        elif name not in committed:
            problems.append(f"{name} is printed by the xschem bench only")
    worst = None
    for name in sorted(set(committed) & set(drawn)):
        scale = max(abs(committed[name]), abs(drawn[name]))
        difference = 0.0 if scale == 0 else abs(committed[name] - drawn[name]) / scale * 100
        if worst is None or difference > worst[1]:
            worst = (name, difference)
        if difference > tolerance_pct:
            problems.append(f"{name} = {drawn[name]:.6g} against {committed[name]:.6g} ({difference:.4f} % apart)")
    return problems, worst


def bench_cell(text, cells, path):
    """The cell that a bench instantiates, by the model of its X line."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][:1].upper() == "X" and fields[-1] in cells:
            return fields[-1]
    raise XschemError(f"{path} instantiates no cell of the descriptions")


def point_header(cell, cells):
    """Models, temperature and supply of the comparison point, as lines of a deck."""
    models = {record["model"] for record in netlist.records(cells[cell], cells)}
    folder = simulation.kit_folder("models", error=lambda field, message: XschemError(f"{field}: {message}"))
    names = []
    for device, entry in kit.DEVICES.items():
        if device in models and entry["corners"] not in names:
            names.append(entry["corners"])
    return [f".lib {folder}/models/{name} mos_{PROCESS}" for name in names] + [f".temp {TEMP}",
                                                                            f".param vdd={VDD}"]


def run_deck(lines, folder, what):
    """Run a deck in its own folder with one ngspice thread; its output as text.

    The kit's .spiceinit finds the OSDI models through PDK, which the run sets
    whatever kit the shell names.
    """
    os.makedirs(folder, exist_ok=True)
    simulation.write_spiceinit(folder, error=lambda field, message: XschemError(f"{field}: {message}"))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=600, env=dict(os.environ, PDK=kit.KIT))
    except FileNotFoundError:
        raise XschemError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise XschemError(f"ngspice did not finish {what} in 600 s")
    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise XschemError(f"ngspice failed on {what}: {output.strip()[-400:]}")
    return output


def bench_runs(bench, drawn, cells, view_folder, folder):
    """Figures of a committed bench with the cell's SPICE view, and of xschem's netlist of its schematic."""
    text = read(bench, "bench deck")
    drawn_text = read(drawn, "xschem netlist")
    cell = bench_cell(text, cells, bench)
    header = point_header(cell, cells)
    view = os.path.join(view_folder, cell + ".spice")
    committed = [f"committed {bench}"] + header + [f".include {os.path.abspath(view)}"] + text.splitlines()[1:]
    netlisted = [f"xschem netlist of {bench}"] + header + drawn_text.splitlines()[1:]
    return (figures(run_deck(committed, os.path.join(folder, "committed"), bench), bench),
            figures(run_deck(netlisted, os.path.join(folder, "xschem"), drawn), drawn))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.checks.xschem",
                                     description="Match the xschem netlists with the SPICE views and benches.")
    parser.add_argument("--descriptions", nargs="+", required=True)
    parser.add_argument("--cells", default="cells", help="folder of the committed SPICE views")
    parser.add_argument("--xschem", default="build/xschem", help="folder of xschem's netlists")
    parser.add_argument("--benches", nargs="*", default=["benches", "benches/hv", "benches/rom"])
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    failed = 0
    try:
        cells = {}
        for path in args.descriptions:
            cells.update(netlist.read_description(path, XschemError)[0])
        with tempfile.TemporaryDirectory() as scratch:
            for name in cells:
                folder = os.path.join(scratch, name)
                os.makedirs(folder)
                problems = match_cell(name, os.path.join(args.cells, name + ".spice"),
                                      os.path.join(args.xschem, name + ".spice"),
                                      os.path.join(args.xschem, name + ".log"), folder)
                print(f"{'FAIL' if problems else 'pass'} {name}: " + ("; ".join(problems) or "netlists match"))
                failed += bool(problems)

            pairs = []
            for bench_folder in args.benches:
                decks = sorted(name for name in os.listdir(bench_folder) if name.endswith(".sp"))
                if not decks:
                    raise XschemError(f"{bench_folder} holds no bench deck")
                for deck in decks:
                    base = deck[:-3]
                    errors = log_errors(os.path.join(args.xschem, bench_folder, base + ".log"))
                    if errors:
                        print(f"FAIL {bench_folder}/{deck}: xschem reported: {'; '.join(errors)}")
                        failed += 1
                        continue
                    pairs.append((os.path.join(bench_folder, deck),
                                  os.path.join(args.xschem, bench_folder, base + ".spice")))
            with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
                runs = [pool.submit(bench_runs, bench, drawn, cells, args.cells,
                                    os.path.join(scratch, "runs", str(index)))
                        for index, (bench, drawn) in enumerate(pairs)]
                for (bench, drawn), run in zip(pairs, runs):
                    committed, netlisted = run.result()
                    problems, worst = compare(committed, netlisted)
                    detail = "; ".join(problems) if problems else \
                        f"{len(committed)} figures within {TOLERANCE_PCT} %, largest difference " \
                        f"{worst[1]:.2g} % ({worst[0]})"
                    print(f"{'FAIL' if problems else 'pass'} {bench} at {PROCESS}, {TEMP} C, {VDD} V: {detail}")
                    failed += bool(problems)
    except (XschemError, OSError, KeyError, ValueError) as error:
        print(f"FAIL xschem check: {error}")
        return 1
    print(f"{'FAIL' if failed else 'PASS'} xschem: {failed} of the cells and benches differ")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
