"""The Verilog-A model of the mirror against its transistor level"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib

from javelin_bias import kit, simulation
from javelin_bias import spec as specs

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "mirror.limits.toml")
OSDI = os.path.join("build", "osdi", "body_mirror.osdi")
MODULE = "body_mirror"

# Corners of the check, the specification's typical corner and its two extremes
CORNERS = ("tt", "ss", "ff")

# Largest difference of each row figure between the model and the transistor level, in the figure's unit
TOLERANCES = {"vin_max_mv": 10.0, "ratio_error_pct": 0.5, "body_pct": 0.1, "droop_pct": 0.5, "change_pct": 0.5}
UNITS = {"vin_max_mv": "mV", "ratio_error_pct": "%", "body_pct": "% of the input", "droop_pct": "%",
         "change_pct": "%"}
BENCHES = {"dc": ("vin_max_mv", "ratio_error_pct", "body_pct"), "vout": ("droop_pct",), "supply": ("change_pct",)}

# Waves that the fit reads from each bench
WAVES = {"dc": "i(Vsense) v(in) i(Vout) i(Vbody) i(Vdd) v(iref)", "vout": "v(vdd) v(out) i(Vout)",
         "supply": "v(vdd) v(out) i(Vout)"}

# Lines of the dc bench that read the cell's inner nets, which the model does not have; a starting guess
# keeps its terms of the bench's own nets
INNER = re.compile(r"xdut\.|\bisat|^\s*(Vdd7|Vmb7|XR7|\* Replica)\b", re.I)

NODESET_TERM = re.compile(r"v\([^)]*\)=(?:\{[^}]*\}|\S+)")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TIMEOUT_S = 600


class ModelError(Exception):
    """A model, netlist, deck or run that the check cannot use."""


def corners(path=LIMITS):
    """Process, supply and temperature of each corner of the check, from the specification."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"the specification {path} cannot be read ({error})")
    found = {corner.get("name"): corner for corner in table.get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise ModelError(f"{path} has no corner {', '.join(missing)}")
    return {name: (found[name]["process"], float(found[name]["vdd"]), float(found[name]["temp"])) for name in CORNERS}


def header(process, vdd, temp):
    """Models, temperature and supply of one corner, as lines of a deck."""
    folder = simulation.kit_folder("models", error=lambda field, message: ModelError(f"{field}: {message}"))
    names = []
    for entry in kit.DEVICES.values():
        if entry["corners"] not in names:
            names.append(entry["corners"])
    return [f".lib {folder}/models/{name} mos_{process}" for name in names] + [f".temp {temp:g}",
                                                                            f".param vdd={vdd:g}"]


def model_card(path):
    """The .model line of a fitted set, continuation lines joined; a file without one raises ModelError."""
    if not os.path.exists(path):
        raise ModelError(f"the model card {path} is missing")
    with open(path) as handle:
        lines = [line.rstrip() for line in handle if line.strip() and not line.startswith("*")]
    text = " ".join(line[1:].strip() if line.startswith("+") else line for line in lines)
    match = re.match(rf"^\.model (\S+) {MODULE} (.*)$", text)
    if not match or not all(re.fullmatch(r"\w+=[-+0-9.eE]+", field) for field in match.group(2).split()):
        raise ModelError(f"{path} holds no readable .model line of {MODULE}")
    return match.group(1), text


def transistor_deck(bench, lines, netlist):
    """A bench deck at one corner on the transistor level."""
    text = read(bench, "bench deck").splitlines()
    return [text[0]] + lines + [f".include {os.path.abspath(netlist)}"] + text[1:]


def model_deck(bench, lines, cell, ports, card, osdi):
    """A bench deck at one corner on the model, without the lines that read the cell's inner nets."""
    name, model = model_card(card)
    if not os.path.exists(osdi):
        raise ModelError(f"the compiled model {osdi} is missing; make views compiles it")
    text = []
    for line in read(bench, "bench deck").splitlines():
        if line.startswith(".nodeset"):
            terms = [term for term in NODESET_TERM.findall(line) if "xdut." not in term]
            line = " ".join([".nodeset"] + terms) if terms else ""
        if line and not INNER.search(line):
            text.append(line)
    wrapper = [f".subckt {cell} {' '.join(ports)}", f"Nmodel {' '.join(ports)} {name}", ".ends", model]
    deck = [text[0]] + lines + wrapper + text[1:]
    control = deck.index(".control")
    deck.insert(control + 1, f"pre_osdi {os.path.abspath(osdi)}")
    return deck


def read(path, what):
    if not os.path.exists(path):
        raise ModelError(f"the {what} {path} is missing")
    with open(path) as handle:
        return handle.read()


def with_waves(deck, bench, name):
    """A deck that also writes the waves of its bench to name."""
    end = deck.index(".endc")
    return deck[:end] + [f"wrdata {name} {WAVES[bench]}"] + deck[end:]


def read_waves(path, count):
    """The sweep and count waves of a wrdata file, which writes each wave beside its own copy of the sweep."""
    if not os.path.exists(path):
        raise ModelError(f"{path} was not written")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ModelError(f"{path} holds a line that is not numbers: {line.strip()}")
            if len(values) != 2 * count:
                raise ModelError(f"{path} holds {len(values)} columns, not {2 * count}")
            rows.append(values)
    if not rows:
        raise ModelError(f"{path} holds no point")
    return [row[0] for row in rows], [[row[2 * index + 1] for row in rows] for index in range(count)]


def run(deck, folder, what):
    """Output and wall time of one run in its own folder, with one ngspice thread."""
    os.makedirs(folder, exist_ok=True)
    simulation.write_spiceinit(folder, error=lambda field, message: ModelError(f"{field}: {message}"))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    start = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=dict(os.environ, PDK=kit.KIT))
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice did not finish {what} in {TIMEOUT_S} s")
    wall = time.perf_counter() - start
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error|out of bounds", output, re.M):
        raise ModelError(f"ngspice failed on {what}: {output.strip()[-400:]}")
    return output, wall


def figures(text, names, what):
    """The named figures of a run; a missing figure or one that is not a number raises ModelError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{what} printed {match.group(1)} = {match.group(2)}, which is not a number")
            if value != value:
                raise ModelError(f"{what} printed {match.group(1)} = nan")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{what} printed no {', '.join(missing)}")
    return found


def judge(transistor, model):
    """Rows of (figure, transistor level, model, difference, passed) and the figure of the largest share of its
    tolerance."""
    rows, worst = [], None
    for name, value in transistor.items():
        if name not in TOLERANCES:
            raise ModelError(f"{name} has no tolerance in the check")
        if name not in model:
            raise ModelError(f"the model printed no {name}")
        difference = model[name] - value
        share = abs(difference) / TOLERANCES[name]
        rows.append((name, value, model[name], difference, share <= 1.0))
        if worst is None or share > worst[1]:
            worst = (name, share)
    return rows, worst


def check_form(cell, benches, netlist, card, osdi, scratch, jobs):
    """Rows of every corner and bench of one form, and the speed-up of the model on the tt dc sweep."""
    ports = ["VDD", "VSS", "IREF", "IN", "BODY", "OUT"]
    points = corners()
    tasks = []
    for corner in CORNERS:
        lines = header(*points[corner])
        for bench, names in BENCHES.items():
            path = os.path.join(benches, bench + ".sp")
            tasks.append((corner, bench, names, transistor_deck(path, lines, netlist),
                          model_deck(path, lines, cell, ports, card, osdi)))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {}
        for corner, bench, names, transistor, model in tasks:
            where = os.path.join(scratch, cell, corner, bench)
            futures[(corner, bench, "transistor")] = pool.submit(run, transistor, where + "/transistor",
                                                                 f"{cell} {bench} at {corner}")
            futures[(corner, bench, "model")] = pool.submit(run, model, where + "/model",
                                                            f"the model of {cell} {bench} at {corner}")
        for key, future in futures.items():
            results[key] = future.result()
    rows = []
    for corner, bench, names, _, _ in tasks:
        transistor = figures(results[(corner, bench, "transistor")][0], names, f"{cell} {bench} at {corner}")
        model = figures(results[(corner, bench, "model")][0], names, f"the model of {cell} {bench} at {corner}")
        judged, _ = judge(transistor, model)
        rows += [(corner, bench) + row for row in judged]
    speed = results[("tt", "dc", "transistor")][1] / results[("tt", "dc", "model")][1]
    return rows, speed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.checks.veriloga",
                                     description="Hold the Verilog-A model to the extracted transistor level.")
    parser.add_argument("--form", action="append", nargs=4, metavar=("CELL", "SPEC", "BENCHES", "CARD"),
                        required=True, help="a form: its cell, spec file (or -), bench folder and model card")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--osdi", default=OSDI)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    failed = 0
    try:
        with tempfile.TemporaryDirectory() as scratch:
            for cell, spec_path, benches, card in args.form:
                if specs.load(None if spec_path == "-" else spec_path).cell != cell:
                    raise ModelError(f"the spec {spec_path} is not that of {cell}")
                netlist = os.path.join(args.extracted, cell + ".spice")
                if not os.path.exists(netlist):
                    raise ModelError(f"the extracted netlist {netlist} is missing; signoff extract writes it")
                rows, speed = check_form(cell, benches, netlist, card, args.osdi, scratch, args.jobs)
                print(f"{cell}: model against the extracted netlist")
                print("  corner bench figure transistor model difference tolerance")
                for corner, bench, name, value, model, difference, passed in rows:
                    print(f"  {'pass' if passed else 'FAIL'} {corner} {bench} {name} {value:.4g} {model:.4g} "
                          f"{difference:+.3g} {TOLERANCES[name]:g} {UNITS[name]}")
                    failed += not passed
                print(f"  the model runs the tt dc sweep {speed:.1f} times as fast as the extracted netlist")
    except (ModelError, specs.SpecError, OSError) as error:
        print(f"FAIL veriloga check: {error}")
        return 1
    print(f"{'FAIL' if failed else 'PASS'} veriloga: {failed} figures outside their tolerance")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
