"""Per-run cost of the benches of a sign-off run

Copies run folders that `signoff run` left under build/signoff/NAME/spec/BENCH,
adds `rusage all` before the end of each control section, runs ngspice on the
copy with one thread and reads the wall time, the time of subcircuit and
parameter expansion, the analysis time, the Newton iterations and any gmin or
source stepping. The folders are taken in sorted order, the first COUNT of
each bench, so the same command picks the same runs again.

    .venv/bin/python tools/run_cost.py build/signoff/mirror_hv --count 5

Nothing here judges a figure; the table is for doc/ci_time.rst.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

from javelin_bias import simulation
from javelin_bias.checks import spice, stepping


# rusage lines that every costed run must print, and the key of each
FIELDS = {"Subckt and Param expansion time": "expansion_s", "Total analysis time (seconds)": "analysis_s",
          "Total iterations": "iterations"}
RUSAGE_LINE = re.compile(r"^(.+?) = ([-+0-9.eE]+)\s*$")
DEVICE_LINE = re.compile(r"^[xX]\S* .*\bsg13_(lv|hv)_(pmos|nmos)\b")
RESISTOR_LINE = re.compile(r"^[rR]\S* ")


class CostError(ValueError):
    """A run that cannot be costed."""


def parse(text):
    """The rusage figures of one ngspice output; a missing one raises CostError."""
    found = {}
    for line in text.splitlines():
        match = RUSAGE_LINE.match(line.strip())
        if match and match.group(1) in FIELDS:
            found[FIELDS[match.group(1)]] = float(match.group(2))
    missing = [name for name, key in FIELDS.items() if key not in found]
    if missing:
        raise CostError(f"the output holds no '{missing[0]}' line")
    try:
        found["stepping"] = stepping.stepping(text, figure="Total iterations")
    except stepping.LogError as error:
        raise CostError(str(error)) from None
    return found


def count_elements(netlist):
    """Kit devices and wire resistors of an extracted netlist."""
    devices = resistors = 0
    with open(netlist) as handle:
        for line in handle:
            if DEVICE_LINE.match(line):
                devices += 1
            elif RESISTOR_LINE.match(line):
                resistors += 1
    return devices, resistors


def flatten_fingers(text):
    """A netlist with every kit device of ng fingers written as ng devices of one finger each."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        fingers = int(params.get("ng", "1")) if DEVICE_LINE.match(line) else 1
        if fingers <= 1:
            lines.append(line)
            continue
        width = spice.value(params["w"])
        if width is None:
            raise CostError(f"the width of '{line}' is not a number")
        head = [field for field in fields if "=" not in field]
        for finger in range(1, fingers + 1):
            sizes = dict(params, w=f"{width / fingers * 1e6:.6g}u", ng="1")
            lines.append(" ".join([f"{head[0]}f{finger}"] + head[1:] + [f"{key}={value}" for key, value in sizes.items()]))
    return "\n".join(lines) + "\n"


def with_rusage(deck):
    """The deck with `rusage all` as the last command of its control section."""
    if deck.count("\n.endc") != 1:
        raise CostError("the deck needs exactly one .endc")
    return deck.replace("\n.endc", "\nrusage all\n.endc", 1)


def cost_run(folder, flatten=False):
    """Cost of one run folder, run again in a copy, with its cell's fingers flattened if asked."""
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise CostError(f"{folder} holds no run.sp")
    with tempfile.TemporaryDirectory() as copy:
        for name in os.listdir(folder):
            if name.endswith((".sp", ".spice")):
                shutil.copy(os.path.join(folder, name), copy)
        if flatten:
            cells = os.path.join(copy, "cells.spice")
            if not os.path.isfile(cells):
                raise CostError(f"{folder} holds no cells.spice to flatten")
            with open(cells) as handle:
                text = flatten_fingers(handle.read())
            with open(cells, "w") as handle:
                handle.write(text)
        try:
            simulation.write_spiceinit(copy)
        except simulation.KitError as error:
            raise CostError(str(error)) from None
        with open(deck) as handle:
            text = with_rusage(handle.read())
        with open(os.path.join(copy, "run.sp"), "w") as handle:
            handle.write(text)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        start = time.perf_counter()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, env=environment, capture_output=True,
                                text=True, timeout=600)
        wall = time.perf_counter() - start
    if result.returncode != 0:
        raise CostError(f"ngspice exited with {result.returncode} in a copy of {folder}")
    found = parse(result.stdout + result.stderr)
    found["wall_s"] = wall
    return found


def cost_bench(spec_folder, bench, count, point=None, flatten=False):
    folders = sorted(os.path.join(spec_folder, bench, name) for name in os.listdir(os.path.join(spec_folder, bench)))
    folders = [folder for folder in folders if os.path.isdir(folder)
               and (point is None or os.path.basename(folder) == point)][:count]
    if not folders:
        raise CostError(f"{spec_folder}/{bench} holds no run folder" + (f" named {point}" if point else ""))
    runs = [cost_run(folder, flatten) for folder in folders]
    netlist = os.path.join(folders[0], "cells.spice")
    if os.path.isfile(netlist) and flatten:
        with open(netlist) as handle:
            text = flatten_fingers(handle.read())
        devices = sum(1 for line in text.splitlines() if DEVICE_LINE.match(line))
        resistors = sum(1 for line in text.splitlines() if RESISTOR_LINE.match(line))
    else:
        devices, resistors = count_elements(netlist) if os.path.isfile(netlist) else (0, 0)
    mean = {key: sum(run[key] for run in runs) / len(runs) for key in runs[0]}
    mean.update(runs=len(runs), devices=devices, resistors=resistors,
                stepped=sum(run["stepping"] for run in runs), first=os.path.basename(folders[0]))
    return mean


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/run_cost.py", description="Cost the bench runs of a sign-off run.")
    parser.add_argument("run", help="signoff's folder of the run, such as build/signoff/mirror_hv")
    parser.add_argument("--count", type=int, default=3, help="runs of each bench, the first in sorted order")
    parser.add_argument("--benches", default="dc,vout,supply,mc,range")
    parser.add_argument("--point", help="cost only the run folder of this name in each bench, such as tt_temp_27")
    parser.add_argument("--flatten", action="store_true",
                        help="write every kit device of ng fingers as ng devices of one finger before the run")
    args = parser.parse_args(argv)
    if args.count < 1:
        print("run_cost: --count must be at least 1", file=sys.stderr)
        return 2
    spec_folder = os.path.join(args.run, "spec")
    print("bench runs devices resistors wall_s expansion_s analysis_s iterations stepped first")
    try:
        for bench in args.benches.split(","):
            if not os.path.isdir(os.path.join(spec_folder, bench)):
                raise CostError(f"{spec_folder} holds no folder of the {bench} bench")
            row = cost_bench(spec_folder, bench, args.count, args.point, args.flatten)
            print(f"{bench} {row['runs']} {row['devices']} {row['resistors']} {row['wall_s']:.2f} "
                  f"{row['expansion_s']:.2f} {row['analysis_s']:.3f} {row['iterations']:.0f} {row['stepped']} "
                  f"{row['first']}")
    except (CostError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
