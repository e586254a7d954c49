"""Batched against unbatched study decks"""

import argparse
import math
import os
import sys
import time

from javelin_bias import spec as specs
from javelin_bias.study import deck as decks
from javelin_bias.study import figures
from javelin_bias.study import run as study

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Fixed candidates of the batch
CANDIDATES = {
    "nominal": specs.MirrorSpec(),
    "short": specs.MirrorSpec(unit_l_um=2.0, m=2, n=3),
    "long": specs.MirrorSpec(unit_l_um=6.0, m=6, n=5),
}
SEED = 1

# Candidates share one matrix in a batched deck, so their figures move within ngspice's
# tolerances (up to 2e-3 relative); figures near zero are held to an absolute floor instead
TOLERANCE = 1e-2
FLOOR = 1e-3

# The mismatch draws of a copy follow its place in the deck, so only the first candidate
# draws the same samples both ways and only its sigma is compared
MISMATCH = "ratio_sigma_pct"


class BenchmarkError(RuntimeError):
    """A run, a raw file or a comparison that failed."""


def counted(number, singular, plural=None):
    return f"{number} {singular if number == 1 else plural or singular + 's'}"


# Decks of each way

def batched_decks(corners):
    return [(f"Benchmark batch at {corner}", os.path.join("batched", corner), corner, CANDIDATES)
            for corner in corners]


def unbatched_decks(corners):
    return [(f"Benchmark {tag} at {corner}", os.path.join("unbatched", corner, tag), corner, {tag: spec})
            for corner in corners for tag, spec in CANDIDATES.items()]


def run_way(name, jobs, work, cores, temps, supplies):
    """Write, run and read back every deck of one way.

    Returns the figures of every candidate at every corner and the wall time
    from the first deck written to the last raw file read.
    """
    size = len(jobs[0][3])
    print(f"{name}: {counted(len(jobs), 'deck')} of {counted(size, 'candidate')}, {cores} at a time",
          flush=True)
    started = time.monotonic()

    # Write and run every deck
    folders = {index: (title, os.path.join(work, folder), corner, candidates)
               for index, (title, folder, corner, candidates) in enumerate(jobs)}
    tasks = study.run_decks(folders, temps, supplies, SEED, cores)

    # Check every run
    for index, (title, folder, corner, candidates) in folders.items():
        task = tasks[index]
        if task is None:
            raise BenchmarkError(f"{name}: no ngspice slot came free for {folder}")
        if task.retcode != 0:
            detail = f" ({task.exception_text})" if task.exception_text else ""
            raise BenchmarkError(f"{name}: ngspice exited with {task.retcode}{detail} on {folder}/run.sp; "
                                 f"see run.fail and run.exe.log in that folder")

    # Read every raw file back
    results = {tag: {} for tag in CANDIDATES}
    for title, folder, corner, candidates in folders.values():
        try:
            points, failed = figures.read_raw(os.path.join(folder, study.RAW), list(candidates), temps, supplies)
        except figures.FigureError as error:
            raise BenchmarkError(f"{name}: {error}") from None
        if failed:
            tag, reason = next(iter(failed.items()))
            raise BenchmarkError(f"{name}: candidate {tag} at {corner}, {reason}")
        for tag, table in points.items():
            results[tag][corner] = table
    elapsed = time.monotonic() - started

    print(f"{name}: {counted(len(tasks), 'ngspice process', 'ngspice processes')}, {elapsed:.1f} s", flush=True)
    return results, elapsed, len(tasks)


# Comparison of the two ways

def compare(batched, unbatched):
    """Count the figures and raise on any that differ beyond TOLERANCE."""
    count = 0
    differences = []
    first = next(iter(CANDIDATES))
    for tag in CANDIDATES:
        if set(batched[tag]) != set(unbatched[tag]):
            raise BenchmarkError(f"candidate {tag} has figures at corners {sorted(batched[tag])} batched "
                                 f"and {sorted(unbatched[tag])} unbatched")
        for corner, points in batched[tag].items():
            for point, values in points.items():
                other = unbatched[tag][corner].get(point)
                if other is None or set(other) != set(values):
                    raise BenchmarkError(f"candidate {tag} at {corner}, {point[0]:g} C, {point[1]:g} V "
                                         f"lacks figures in the unbatched way")
                for figure, value in values.items():
                    if figure == MISMATCH and tag != first:
                        continue
                    count += 1
                    if math.isclose(value, other[figure], rel_tol=TOLERANCE, abs_tol=FLOOR):
                        continue
                    relative = abs(value - other[figure]) / max(abs(value), abs(other[figure]))
                    differences.append((relative, tag, figure, corner, point, value, other[figure]))
    if not count:
        raise BenchmarkError("the batched way gave no figure to compare")
    if differences:
        lines = [f"the two ways differ beyond {TOLERANCE:g} relative on {len(differences)} of {count} figures; "
                 f"the largest difference of each figure is"]
        names = list(dict.fromkeys(difference[2] for difference in differences))
        for figure in names:
            relative, tag, _, corner, (temp, supply), value, other = max(
                difference for difference in differences if difference[2] == figure)
            lines.append(f"  {figure}: {relative:.1e} relative, {tag} at {corner}, {temp:g} C, {supply:g} V "
                         f"({value:.9g} batched, {other:.9g} unbatched)")
        raise BenchmarkError("\n".join(lines))
    return count


# Options

def parse(argv, known):
    parser = argparse.ArgumentParser(prog="tools/study_benchmark.py",
                                     description="Time batched against unbatched study decks.")
    parser.add_argument("--corners", default=",".join(known),
                        help=f"comma-separated process corners (default {','.join(known)})")
    parser.add_argument("--cores", type=int, default=2, help="ngspice processes at once in both ways (default 2)")
    parser.add_argument("--work", default=os.path.join("build", "benchmark"),
                        help="folder of the decks, one folder per deck (default build/benchmark)")
    args = parser.parse_args(argv)

    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    if not corners:
        parser.error("argument --corners: no corner is given")
    for corner in corners:
        if corner not in known:
            parser.error(f"argument --corners: '{corner}' is not a corner of the specification "
                         f"(known: {', '.join(known)})")
    if len(set(corners)) != len(corners):
        parser.error("argument --corners: a corner is named twice")
    if args.cores < 1:
        parser.error(f"argument --cores: must be at least 1, got {args.cores}")
    args.corners = corners
    return args


def main(argv=None):
    try:
        rows, known = figures.read_rows(ROOT)
        temps, supplies = figures.grid(rows)
    except figures.FigureError as error:
        print(f"benchmark error: {error}", file=sys.stderr)
        return 1
    args = parse(argv, known)

    print(f"{len(CANDIDATES)} candidates at {', '.join(args.corners)}; "
          f"{len(temps)} temperatures and {len(supplies)} supplies per deck", flush=True)
    try:
        batched, batched_time, batched_runs = run_way("batched", batched_decks(args.corners), args.work,
                                                      args.cores, temps, supplies)
        unbatched, unbatched_time, unbatched_runs = run_way("unbatched", unbatched_decks(args.corners), args.work,
                                                            args.cores, temps, supplies)
        count = compare(batched, unbatched)
    except (BenchmarkError, decks.DeckError, study.StudyError) as error:
        print(f"benchmark error: {error}", file=sys.stderr)
        return 1

    print(f"figures: all {count} agree within {TOLERANCE:g} relative or {FLOOR:g} absolute; "
          f"{MISMATCH} only for the first candidate", flush=True)
    print(f"summary: batching is {unbatched_time / batched_time:.2f} times as fast "
          f"({batched_time:.1f} s for {counted(batched_runs, 'deck')} against {unbatched_time:.1f} s for "
          f"{counted(unbatched_runs, 'deck')}, {args.cores} ngspice processes at a time)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
