"""KLayout LVS of every cell"""

import argparse
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys
import time

import klayout.db as db

from javelin_bias.checks.gds import DESCRIPTIONS, described_cells

KIT = "ihp-sg13g2"
KIT_KLAYOUT = os.path.join(KIT, "libs.tech", "klayout")
RUN_LVS = os.path.join(KIT_KLAYOUT, "tech", "lvs", "run_lvs.py")

# Summary table of run_lvs.py and the verdict lines of its deck
SUMMARY_TITLE = "Important Summary"
SUMMARY_ROW = re.compile(r"\| (Status|Mode|Outcome|Layout|Top Cell|Results Dir|Warnings|Errors|Run Time \(s\)) +"
                         r"\| (.*?) *\|\s*$")
SUMMARY_KEYS = ("Status", "Mode", "Outcome", "Top Cell", "Errors")
MATCH_OUTCOME = "Comparison mode: PASS (netlists match)."
MATCH_LINE = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

# Outcomes of one cell
MATCH = "match"
MISMATCH = "mismatch"
MISSING_SUMMARY = "missing summary"
GARBLED_SUMMARY = "garbled summary"
CRASH = "crash"
MISSING_GDS = "missing GDS"
MISSING_CDL = "missing CDL"

# Unmatched devices named in a mismatch
NAMED_DEVICES = 4


class CheckError(RuntimeError):
    """An input of the whole check that is missing or cannot be read."""


class SummaryError(RuntimeError):
    """A run whose summary is missing or cannot be read; outcome is one of the outcomes above."""

    def __init__(self, outcome, reason):
        super().__init__(reason)
        self.outcome = outcome


# Pending rows of cells whose mismatch is listed, with a reason
PENDING = "signoff/pending"
PENDING_KEY = "javelin:klayout_lvs:"


class Result:
    def __init__(self, cell, outcome, reason="", seconds=0.0, only_dummies=False):
        self.cell = cell
        self.outcome = outcome
        self.reason = reason
        self.seconds = seconds
        self.only_dummies = only_dummies


def read_pending(path):
    """Cells whose mismatch signoff/pending lists, by cell, with the reason."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"the pending list {path} cannot be read ({error.strerror})") from None
    listed = {}
    for line in lines:
        if line.startswith(PENDING_KEY):
            key, _, reason = line.partition(" ")
            cell = key[len(PENDING_KEY):]
            if not cell or not reason.strip():
                raise CheckError(f"{path}: the row '{line}' names no cell or gives no reason")
            listed[cell] = reason.strip()
    return listed


def read_summary(run_dir):
    """Rows of the summary table that run_lvs.py writes to its own log in the run folder."""
    logs = sorted(glob.glob(os.path.join(run_dir, "lvs_run_*.log")))
    if not logs:
        raise SummaryError(MISSING_SUMMARY, f"no run_lvs.py log in {run_dir}")
    if len(logs) > 1:
        raise SummaryError(GARBLED_SUMMARY, f"{len(logs)} run_lvs.py logs in {run_dir}, one expected")
    try:
        with open(logs[0], errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SummaryError(MISSING_SUMMARY, f"{logs[0]} cannot be read ({error.strerror})") from None
    starts = [index for index, line in enumerate(lines) if line.rstrip().endswith(SUMMARY_TITLE)]
    if not starts:
        raise SummaryError(MISSING_SUMMARY, f"{logs[0]} has no summary table")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        found = SUMMARY_ROW.search(line)
        if found:
            rows[found[1]] = found[2]
    missing = [key for key in SUMMARY_KEYS if key not in rows]
    if missing:
        raise SummaryError(GARBLED_SUMMARY, f"{logs[0]}: the summary has no row {', '.join(missing)}")
    return rows


def read_verdict(path):
    """The verdict line of the deck's own log: MATCH, MISMATCH or None."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError:
        return None
    if MISMATCH_LINE in text:
        return MISMATCH
    if MATCH_LINE in text:
        return MATCH
    return None


def mismatch_detail(path):
    """Unmatched devices and nets of the comparison, read from the LVS database.

    When every unmatched device is a device of the CDL with every terminal
    on one net, which the kit's deck removes from the layout only, also gives
    the model and net of each, else an empty set.
    """
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except RuntimeError as error:
        return f"the database {path} cannot be read ({error})", set()
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    xref = lvs.xref()
    devices, nets, shorted, dummies = [], 0, set(), 0
    for pair in xref.each_circuit_pair():
        for device in xref.each_device_pair(pair):
            if device.status() not in good:
                devices.append(describe_device(device))
                net = shorted_net(device.second()) if device.first() is None else None
                if net is not None:
                    shorted.add((device.second().device_class().name.lower(), net.lower()))
                    dummies += 1
        nets += sum(1 for net in xref.each_net_pair(pair) if net.status() not in good)
    named = ", ".join(devices[:NAMED_DEVICES]) + (", ..." if len(devices) > NAMED_DEVICES else "")
    text = f"{count(len(devices), 'device')} and {count(nets, 'net')} unmatched"
    only_dummies = bool(devices) and dummies == len(devices)
    return (f"{text} ({named})" if devices else text), (shorted if only_dummies else set())


def shorted_net(device):
    """Name of the one net of a device whose terminals all lie on it, else None."""
    terminals = device.device_class().terminal_definitions()
    nets = [device.net_for_terminal(terminal.id()) for terminal in terminals]
    if None in nets or len({net.cluster_id for net in nets}) != 1:
        return None
    return nets[0].expanded_name()


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def describe_device(pair):
    """One side of a device pair, as 'layout $1 sg13_lv_nmos W=0.5 L=0.13'."""
    for side, device in (("layout", pair.first()), ("CDL", pair.second())):
        if device is not None:
            values = " ".join(f"{definition.name}={device.parameter(definition.name):g}"
                              for definition in device.device_class().parameter_definitions()
                              if definition.is_primary)
            return f"{side} {device.expanded_name()} {device.device_class().name} {values}".rstrip()
    return "a device on neither side"


def judge(cell, run_dir, status):
    """Outcome, reason and the shorted dummies that alone differ, of one finished run."""
    if status != 0:
        return CRASH, f"run_lvs.py exited with status {status}; see {run_dir}", set()
    try:
        rows = read_summary(run_dir)
    except SummaryError as error:
        return error.outcome, str(error), set()
    verdict = read_verdict(os.path.join(run_dir, cell + ".log"))
    if rows["Status"] == "FAIL" and rows["Mode"] == "COMPARE" and verdict == MISMATCH:
        return (MISMATCH, *mismatch_detail(os.path.join(run_dir, cell + ".lvsdb")))
    if rows["Status"] not in ("PASS", "FAIL"):
        return CRASH, f"the run reached no verdict (status {rows['Status']}, outcome '{rows['Outcome']}')", set()
    if rows["Status"] != "PASS" or rows["Outcome"] != MATCH_OUTCOME or rows["Mode"] != "COMPARE":
        return GARBLED_SUMMARY, f"status {rows['Status']}, outcome '{rows['Outcome']}' in mode {rows['Mode']}", set()
    if rows["Top Cell"] != cell:
        return GARBLED_SUMMARY, f"the summary names top cell {rows['Top Cell']}", set()
    if rows["Errors"] != "0":
        return GARBLED_SUMMARY, f"the summary says PASS with {rows['Errors']} errors", set()
    if verdict != MATCH:
        return GARBLED_SUMMARY, f"the summary says PASS but {cell}.log holds no match line", set()
    return MATCH, "", set()


def run_cell(cell, gds, cdl, out, pdk_root, listed=False):
    """Run the kit's deck on one cell in a run folder and a TMPDIR of its own.

    A listed cell whose unmatched devices are all shorted dummies of the CDL
    is run again with those left out of the CDL, and counts as a mismatch of
    dummies only when that run matches.
    """
    start = time.monotonic()
    gds_path = os.path.abspath(os.path.join(gds, cell + ".gds"))
    cdl_path = os.path.abspath(os.path.join(cdl, cell + ".cdl"))
    if not os.path.isfile(gds_path):
        return Result(cell, MISSING_GDS, f"{gds_path} is missing; run make views")
    if not os.path.isfile(cdl_path):
        return Result(cell, MISSING_CDL, f"{cdl_path} is missing; run make views")

    run_dir = os.path.abspath(os.path.join(out, cell))
    mode = run_mode(cdl_path)
    outcome, reason, shorted = run_deck(cell, gds_path, cdl_path, run_dir, pdk_root, mode)
    only_dummies = False
    if listed and outcome == MISMATCH and shorted:
        stripped = os.path.join(out, cell + ".without_dummies.cdl")
        with open(cdl_path) as source:
            lines = source.readlines()
        with open(stripped, "w") as target:
            target.writelines(without_shorted(lines, shorted, cell))
        again, again_reason, _ = run_deck(cell, gds_path, os.path.abspath(stripped),
                                          os.path.join(run_dir, "without_dummies"), pdk_root, mode)
        only_dummies = again == MATCH
        reason += ("; it matches with the shorted devices left out of the CDL" if only_dummies
                   else f"; without the shorted devices of the CDL: {again}, {again_reason}")
    return Result(cell, outcome, reason, time.monotonic() - start, only_dummies)


def run_mode(cdl_path):
    """The deck's mode for a CDL view: flat where it instantiates a subcircuit, else deep.

    A hierarchical compare takes an inner net of a placed block that the top cell
    labels, as a ROM read path does for its bench, as a pin of the block, which the
    block's subcircuit lacks. Flat mode compares the whole cell instead.
    """
    with open(cdl_path) as handle:
        return "flat" if any(line.startswith(("x", "X")) for line in handle) else "deep"


def is_shorted_line(line, shorted, rename=None):
    """True for an M element of a CDL whose four nets are one, of a model and net in shorted.

    rename turns a net of a subcircuit into its name in a flat compare: a pin becomes the net of the
    subcircuit's one placement, and an inner net takes the placement's name before it (mirror.VX for
    VX of Xmirror).
    """
    words = line.split()
    if len(words) < 6 or words[0][:1].upper() != "M" or len(set(words[1:5])) != 1:
        return False
    net = rename(words[1]) if rename else words[1]
    return (words[5].lower(), net.lower()) in shorted


def without_shorted(lines, shorted, cell):
    """The lines of a CDL without its shorted devices in shorted, each subcircuit judged by its placement in cell."""
    pins, placements, inside = {}, {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
            pins[inside] = words[2:]
        elif words and words[0].lower() == ".ends":
            inside = None
        elif words and words[0][:1] in "xX" and inside == cell:
            placements.setdefault(words[-1], []).append((words[0][1:], words[1:-1]))
    kept, inside = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        once = placements.get(inside, [])
        rename = None
        if inside != cell and len(once) == 1:
            name, nets = once[0]
            outer = dict(zip(pins[inside], nets))

            def rename(net, outer=outer, name=name):
                return outer.get(net, f"{name}.{net}")
        if not is_shorted_line(line, shorted, rename):
            kept.append(line)
        if words and words[0].lower() == ".ends":
            inside = None
    return kept


def run_deck(cell, gds_path, cdl_path, run_dir, pdk_root, mode="deep"):
    """Outcome of one run of the deck in an emptied run folder."""
    shutil.rmtree(run_dir, ignore_errors=True)
    scratch = os.path.join(run_dir, "tmp")
    os.makedirs(scratch)

    # The kit's PCell library writes modules under fixed names in TMPDIR, so parallel runs would collide there
    environment = dict(os.environ, PDK=KIT, TMPDIR=scratch, KLAYOUT_PATH=os.path.join(pdk_root, KIT_KLAYOUT))
    command = [sys.executable, os.path.join(pdk_root, RUN_LVS), f"--layout={gds_path}", f"--netlist={cdl_path}",
               f"--run_dir={run_dir}", f"--topcell={cell}", f"--run_mode={mode}"]
    try:
        with open(os.path.join(run_dir, "run_lvs.out"), "w") as output:
            status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    except OSError as error:
        return CRASH, f"run_lvs.py cannot be started ({error})", set()
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return judge(cell, run_dir, status)


def run_all(cells, gds, cdl, out, pdk_root, jobs, listed=()):
    """Run every cell, at most jobs at a time, and print each as it finishes."""
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_cell, cell, gds, cdl, out, pdk_root, cell in listed) for cell in cells]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            print(f"{result.cell:<28} {result.outcome:<16} {result.seconds:7.1f} s", flush=True)
            results.append(result)
    order = {cell: index for index, cell in enumerate(cells)}
    return sorted(results, key=lambda result: order[result.cell])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.checks.klayout_lvs",
                                     description="Compare every cell's GDS with its CDL view by the kit's KLayout LVS.")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every described cell)")
    parser.add_argument("--description", action="append", help="cell description (default: the three of make views)")
    parser.add_argument("--gds", default="build/gds", help="folder of the GDS files")
    parser.add_argument("--cdl", default="build/cells", help="folder of the CDL views")
    parser.add_argument("--out", default="build/klayout_lvs", help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=1, help="cells run at a time (default: 1)")
    parser.add_argument("--pending", default=PENDING, help="pending list whose javelin:klayout_lvs:CELL rows list "
                                                           "mismatches of shorted dummies only")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    start = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT", "")
        if not os.path.isfile(os.path.join(pdk_root, RUN_LVS)):
            raise CheckError(f"the kit's deck {os.path.join(pdk_root, RUN_LVS)} is missing; set PDK_ROOT")
        described = described_cells(args.description or DESCRIPTIONS, CheckError)
        unknown = [cell for cell in args.cells if cell not in described]
        if unknown:
            raise CheckError(f"no description holds the cells {', '.join(unknown)}")
        listed = read_pending(args.pending)
        stray = [cell for cell in listed if cell not in described]
        if stray:
            raise CheckError(f"{args.pending} lists cells that no description holds: {', '.join(stray)}")
    except CheckError as error:
        print(f"klayout-lvs: {error}", file=sys.stderr)
        return 2
    cells = args.cells or described

    print(f"klayout-lvs: {len(cells)} cells, {args.jobs} at a time, run folders in {args.out}", flush=True)
    results = run_all(cells, args.gds, args.cdl, args.out, pdk_root, args.jobs, listed)
    # Hold listed cells to a mismatch of shorted dummies only, and refuse a row under which nothing fails
    failed, misses = [], []
    for result in results:
        if result.cell in listed and result.outcome == MATCH:
            result.reason = f"it matches, so its row {PENDING_KEY}{result.cell} must be removed from {args.pending}"
            failed.append(result)
        elif result.cell in listed and result.outcome == MISMATCH and result.only_dummies:
            misses.append(result)
        elif result.outcome != MATCH:
            failed.append(result)
    for result in misses:
        print(f"MISS {result.cell}: listed in {args.pending} ({listed[result.cell]}): {result.reason}")
    for result in failed:
        print(f"FAIL {result.cell}: {result.outcome}: {result.reason}")
    matched = sum(result.outcome == MATCH for result in results)
    print(f"klayout-lvs: {matched} of {len(results)} cells match, {len(misses)} listed misses, "
          f"{len(failed)} failures, {time.monotonic() - start:.1f} s in all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
