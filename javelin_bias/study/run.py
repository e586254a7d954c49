"""Optuna study over batched decks"""

import argparse
import dataclasses
import itertools
import json
import logging
import math
import os
import shutil
import sys
import time

from javelin_bias import floorplan
from javelin_bias import kit as facts
from javelin_bias import spec as specs
from javelin_bias.study import deck as decks
from javelin_bias.study import figures

GENERATOR = "javelin_bias.study"
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# Search box: low, high and step of each spec field
BOUNDS = {
    "unit_w_um": (1.0, 10.0, 0.5),
    "unit_l_um": (0.5, 8.0, 0.1),
    "j": (1, 4, 1),
    "k": (2, 40, 2),
    "m": (1, 8, 1),
    "n": (1, 8, 1),
    "tail_ratio": (10.0, 50.0, 1.0),
}

# Spec fields that a bounds file can give as a choice of names
CHOICES = ("generator_device",)

# What the study over the default box searches
FULL_METHOD = "the study over the full sizing range"

# Batches asked before the sampler hears any of their results. It is fixed rather than taken
# from the core count, because it sets the order of the sampler's questions and so the study.
ROUND_BATCHES = 2

# Raw file that each deck writes beside itself
RAW = "sweeps.raw"

# A deck that runs this long has hung; its candidates fail
DECK_TIMEOUT_S = 3600


class StudyError(specs.FieldError):
    """A study that cannot start."""


def _combinations(choices):
    """Every combination of the chosen names, as a mapping of fields."""
    names = list(choices)
    for values in itertools.product(*(choices[name] for name in names)):
        yield dict(zip(names, values))


def check_choices(choices, base=None):
    """Refuse a choice that the study does not offer or that MirrorSpec refuses, naming the choice."""
    base = base or specs.MirrorSpec()
    if not isinstance(choices, dict):
        raise StudyError("choices", f"garbled value {choices!r}, a table of lists is expected")
    for name, values in choices.items():
        if name not in CHOICES:
            raise StudyError(f"choice {name}", f"is not chosen by the study (known: {', '.join(CHOICES)})")
        if not isinstance(values, (list, tuple)) or not values:
            raise StudyError(f"choice {name}", f"garbled value {values!r}, a list of names is expected")
        for value in values:
            if not isinstance(value, str):
                raise StudyError(f"choice {name}", f"garbled value {value!r}, a name is expected")
            # A refusal for another field, such as a length, is left to check_bounds
            try:
                dataclasses.replace(base, **{name: value})
            except specs.SpecError as error:
                if error.field == name:
                    raise StudyError(f"choice {name}", f"'{value}' is refused by MirrorSpec ({error})") from None
        if len(set(values)) != len(values):
            raise StudyError(f"choice {name}", "a name is given twice")
    return choices


def check_bounds(bounds, base=None, choices=None):
    """Refuse a bound that MirrorSpec does not accept on the base spec, naming the bound.

    Both ends of every bound are checked with each combination of the choices.
    A refusal for another searched field is left to that field's own bound,
    because the base value of a searched field is never used.
    """
    base = base or specs.MirrorSpec()
    unknown = sorted(set(bounds) - set(specs.MirrorSpec.fields()))
    if unknown:
        raise StudyError(f"bound {unknown[0]}", "is not a field of MirrorSpec")

    # Refuse a choice that no bound can mend
    for combination in _combinations(choices or {}):
        try:
            dataclasses.replace(base, **combination)
        except specs.SpecError as error:
            if error.field not in bounds:
                name = error.field if error.field in combination else next(iter(combination))
                raise StudyError(f"choice {name}", f"'{combination[name]}' is refused by MirrorSpec "
                                                   f"({error})") from None
    for name, bound in bounds.items():
        if not isinstance(bound, (tuple, list)) or len(bound) != 3:
            raise StudyError(f"bound {name}", f"garbled value {bound!r}, (low, high, step) is expected")
        low, high, step = bound
        for value in bound:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"bound {name}", f"garbled value {value!r}, a number is expected")
        if step <= 0:
            raise StudyError(f"bound {name}", f"step must be positive, got {step}")
        if high < low:
            raise StudyError(f"bound {name}", f"high {high} is below low {low}")
        for value in (low, high):
            for combination in _combinations(choices or {}):
                try:
                    dataclasses.replace(base, **combination, **{name: _typed(name, value)})
                except specs.SpecError as error:
                    if error.field != name and error.field in bounds:
                        continue
                    raise StudyError(f"bound {name}", f"{value} is refused by MirrorSpec ({error})") from None
    return bounds


def read_bounds(path, base=None):
    """Search box, method and choices of a directed study.

    The file gives a method string, a [bounds] table whose entries replace
    those of the default box and an optional [choices] table of names. The
    bounds and choices are checked against the base spec. Returns the box,
    the method and the choices.
    """
    data = specs.read_toml(path, "bounds", StudyError)
    unknown = sorted(set(data) - {"method", "bounds", "choices"})
    if unknown:
        raise StudyError(unknown[0], f"is not a key of a bounds file ({path})")
    method = data.get("method")
    if not isinstance(method, str) or not method.strip():
        raise StudyError("method", f"{path} must say what the study searches in a method string")
    narrowed = data.get("bounds")
    if not isinstance(narrowed, dict) or not narrowed:
        raise StudyError("bounds", f"{path} has no [bounds] table")
    box = dict(BOUNDS)
    for name, bound in narrowed.items():
        if name not in BOUNDS:
            raise StudyError(f"bound {name}", f"is not searched by the study (known: {', '.join(BOUNDS)})")
        box[name] = tuple(bound) if isinstance(bound, list) else bound
    choices = check_choices(data.get("choices", {}), base)
    choices = {name: list(values) for name, values in choices.items()}
    return check_bounds(box, base, choices), method.strip(), choices


def command(name, seed, trials, bounds_path=None, spec_path=None):
    """Make command that reproduces a stored study."""
    text = f"make study SEED={seed} TRIALS={trials} STUDY={name}"
    text += f" SPEC={spec_path}" if spec_path else ""
    return text + (f" BOUNDS={bounds_path}" if bounds_path else "")


def _typed(name, value):
    default = getattr(specs.MirrorSpec(), name)
    if isinstance(default, int):
        if value != int(value):
            raise StudyError(f"bound {name}", f"{value} is not a whole number")
        return int(value)
    return float(value)


def suggest(trial, bounds, choices=None):
    """Spec fields proposed by the sampler, the choices after the bounds."""
    params = {}
    for name, (low, high, step) in bounds.items():
        if isinstance(getattr(specs.MirrorSpec(), name), int):
            params[name] = trial.suggest_int(name, int(low), int(high), step=int(step))
        else:
            params[name] = round(trial.suggest_float(name, float(low), float(high), step=float(step)), 6)
    for name, values in (choices or {}).items():
        params[name] = trial.suggest_categorical(name, list(values))
    return params


# Simulation of one batch

def run_decks(jobs, temps, supplies, seed, cores):
    """Write every deck into its own folder and run them with spicelib, cores at a time.

    jobs maps a key to (title, folder, corner, candidates). Returns the
    spicelib task of each key; a task's retcode is -1 when it never started.
    """
    from spicelib import SimRunner
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    if shutil.which("ngspice") is None:
        raise StudyError("ngspice", "ngspice is not on PATH")
    NGspiceSimulator.set_compatibility_mode(None)
    # spicelib looks for the raw file that -r names, but ngspice deletes that file when a
    # .control section writes its own plots to it, so the decks write RAW and the warning is muted
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=cores, timeout=DECK_TIMEOUT_S, verbose=False)
    tasks = {}
    for key, (title, folder, corner, candidates) in jobs.items():
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "deck.sp")

        # Remove an old raw file, because the deck appends its plots
        if os.path.exists(os.path.join(folder, RAW)):
            os.remove(os.path.join(folder, RAW))
        text = decks.batch_deck(title, corner, candidates, temps, supplies,
                                os.path.abspath(os.path.join(folder, RAW)), seed)
        with open(path, "w") as handle:
            handle.write(text)
        tasks[key] = runner.run(path, wait_resource=True, timeout=DECK_TIMEOUT_S, run_filename="run.sp",
                                exe_log=True)
    runner.wait_completion()
    return tasks


def run_round(batches, corners, temps, supplies, workdir, seed, cores, report):
    """Run one deck per corner for each batch, cores at a time.

    batches maps a batch number to its candidates. Returns, for each batch, the
    figures of every candidate at every corner, the reasons of those that
    failed and the number of ngspice runs.
    """
    jobs = {(number, corner): (f"Study batch {number} at {corner}",
                               os.path.join(workdir, f"batch_{number:03d}", corner), corner, candidates)
            for number, candidates in batches.items() for corner in corners}
    tasks = run_decks(jobs, temps, supplies, seed, cores)

    results = {}
    for number, candidates in batches.items():
        tables = {tag: {} for tag in candidates}
        reasons = {}
        for corner in corners:
            folder = os.path.join(workdir, f"batch_{number:03d}", corner)
            code = getattr(tasks[(number, corner)], "retcode", None)
            if code != 0:
                for tag in candidates:
                    reasons.setdefault(tag, f"ngspice at {corner} exited with {code}; see the log in {folder}")
                continue
            try:
                points, failed = figures.read_raw(os.path.join(folder, RAW), list(candidates), temps, supplies)
            except figures.FigureError as error:
                for tag in candidates:
                    reasons.setdefault(tag, f"at {corner}: {error}")
                continue
            for tag, reason in failed.items():
                reasons.setdefault(tag, f"at {corner}, {reason}")
            for tag, table in points.items():
                tables[tag][corner] = table
        count = sum(getattr(tasks[(number, corner)], "retcode", -1) != -1 for corner in corners)
        report(f"batch {number}: {count} ngspice runs at {len(corners)} corners")
        results[number] = (tables, reasons, count)
    return results


# The study

def _report(text):
    print(text, flush=True)


def run_study(name, seed, trials, workdir, bounds=None, corners=None, batch=None, cores=None, report=_report,
              method=FULL_METHOD, bounds_path=None, base=None, choices=None, spec_path=None):
    """Run a study and return its record.

    Every trial takes the fields that the study does not search from the base
    spec, which is the default spec object unless given.
    """
    import optuna

    base = base or specs.MirrorSpec()
    forms = {form["cell"]: form for form in facts.FORMS.values()}
    if base.cell not in forms:
        raise StudyError("cell", f"'{base.cell}' has no sign-off limits for the study (known: {', '.join(forms)})")
    choices = check_choices(dict(choices or {}), base)
    bounds = check_bounds(dict(bounds or BOUNDS), base, choices)
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise StudyError("seed", f"must be a whole number of at least 0, got {seed!r}")
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise StudyError("trials", f"must be a whole number of at least 1, got {trials!r}")
    # A trial above its form's device count is stored but not adopted; attempts are not held to it
    rows, limit_corners = figures.read_rows(ROOT, forms[base.cell]["signoff"])
    devices_max = forms[base.cell]["devices_max"]
    out = figures.out_of_reach(base.device)
    corners = list(corners or limit_corners)
    for corner in corners:
        if corner not in limit_corners:
            raise StudyError("corners", f"'{corner}' is not a corner of the specification")
    temps, supplies = figures.grid(rows)
    size = batch or decks.batch_size()
    if not 1 <= size <= decks.batch_size():
        raise StudyError("batch", f"must lie within 1 to {decks.batch_size()}, got {size}")
    cores = cores or len(os.sched_getaffinity(0))

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    records = []
    runs = []
    kept = {}
    number = 0
    started = time.monotonic()
    while len(records) < trials:
        batches = {}
        asked = []
        for _ in range(ROUND_BATCHES):
            left = trials - len(records) - len(asked)
            if left <= 0:
                break
            candidates = {}
            for _ in range(min(size, left)):
                trial = study.ask()
                params = suggest(trial, bounds, choices)
                record = {"number": trial.number, "batch": number, "params": params}
                try:
                    spec = dataclasses.replace(base, **params)
                    record["devices"] = floorplan.device_count(spec)
                except specs.SpecError as error:
                    record.update(status="failed", reason=f"spec refused: {error}")
                else:
                    candidates[f"t{trial.number}"] = spec
                asked.append((trial, record))
            batches[number] = candidates
            number += 1

        outcome = run_round({key: value for key, value in batches.items() if value}, corners, temps, supplies,
                            workdir, seed, cores, report)
        for key, candidates in batches.items():
            runs.append({"batch": key, "candidates": len(candidates),
                         "ngspice_runs": outcome[key][2] if key in outcome else 0})
        for trial, record in asked:
            tag = f"t{trial.number}"
            if "status" not in record:
                tables, reasons, _ = outcome[record["batch"]]
                if tag in reasons:
                    record.update(status="failed", reason=reasons[tag])
                else:
                    try:
                        results = figures.evaluate(rows, tables[tag])
                        key = figures.rank_key(results, out=out, devices=record["devices"])
                    except figures.FigureError as error:
                        record.update(status="failed", reason=str(error))
                    else:
                        record.update(status="complete", rows=results, key=list(key),
                                      tail=_tail(tables[tag]))
                        kept[tag] = tables[tag]
            if record["status"] == "complete":
                study.tell(trial, figures.objective(record["key"], record["devices"], devices_max))
            else:
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
            records.append(record)
            report(_progress(record, len(records), trials, time.monotonic() - started))

    best = figures.best_trial(records, out=out, devices_max=devices_max)
    result = {
        "generator": f"{GENERATOR}; do not edit",
        "name": name,
        "seed": seed,
        "sampler": "optuna TPESampler",
        "method": method,
        "command": command(name, seed, trials, bounds_path, spec_path),
        "trials_asked": trials,
        "batch_size": size,
        "bounds": {key: list(value) for key, value in bounds.items()},
        "corners": corners,
        "temps": temps,
        "supplies": supplies,
        "out_of_reach": list(out),
        "devices_max": devices_max,
        "limits": {row["name"]: row["max"] for row in rows},
        "runs": runs,
        "trials": records,
        "best": None if best is None else best["number"],
        "best_by_row": {},
    }

    # Keep the base spec and choices of a study that has them, so the default study's record is unchanged
    if spec_path:
        result["spec"] = spec_path
        result["base"] = {field: getattr(base, field) for field in specs.MirrorSpec.fields()}
    if choices:
        result["choices"] = {key: list(values) for key, values in choices.items()}
    for row in out:
        chosen = figures.best_trial(records, row, out)
        result["best_by_row"][row] = None if chosen is None else chosen["number"]
    if best is not None:
        result["best_table"] = _table(kept[f"t{best['number']}"])
    return result


def _tail(table):
    """Study-only figures at the tail current, worst over the corners and points."""
    values = [figures for points in table.values() for figures in points.values()]
    return {"vin_mv": max(value["tail_vin_mv"] for value in values),
            "body_pct": max(value["tail_body_pct"] for value in values)}


def _progress(record, done, total, elapsed):
    head = f"trial {record['number']} ({done}/{total}, {elapsed:.0f} s)"
    if record["status"] != "complete":
        return f"{head}: failed, {record['reason']}"
    rows = record["rows"]
    parts = [f"{name} {point['value']:.4g}" for name, point in rows.items()]
    key = record["key"]
    return f"{head}: {', '.join(parts)}; {record['devices']} devices; key {key[0]:.2f}, {key[1]:.2f}, {key[2]}"


def _table(table):
    return [dict(corner=corner, temp=temp, vdd=supply, **values)
            for corner, points in table.items() for (temp, supply), values in points.items()]


def write_study(result, path):
    text = json.dumps(result, indent=1, sort_keys=False) + "\n"
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    with open(path + ".tmp", "w") as handle:
        handle.write(text)
    os.replace(path + ".tmp", path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.study", description="Run a sizing study.")
    parser.add_argument("--seed", type=int, required=True, help="seed of the sampler and of the mismatch draws")
    parser.add_argument("--trials", type=int, default=48, help="number of trials (default 48)")
    parser.add_argument("--name", help="study name (default seedN)")
    parser.add_argument("--out", default="studies", help="folder of the stored study")
    parser.add_argument("--work", default="build/study", help="folder of the decks and raw files")
    parser.add_argument("--spec", help="base spec file with a [mirror] table (default: the default spec object)")
    parser.add_argument("--bounds", help="TOML file of a directed study: its method, the bounds it narrows "
                                         "and its choices")
    parser.add_argument("--corners", help="comma-separated corners (default: those of the specification)")
    parser.add_argument("--batch", type=int, help=f"candidates per deck (default {decks.batch_size()})")
    parser.add_argument("--cores", type=int, help="ngspice runs at once (default: the cores of this process)")
    args = parser.parse_args(argv)

    name = args.name or f"seed{args.seed}"
    workdir = os.path.join(args.work, name)
    if os.path.isdir(workdir):
        shutil.rmtree(workdir)
    os.makedirs(workdir)
    corners = args.corners.split(",") if args.corners else None
    try:
        base = specs.MirrorSpec.from_toml(args.spec) if args.spec else specs.MirrorSpec()
        bounds, method, choices = read_bounds(args.bounds, base) if args.bounds else (BOUNDS, FULL_METHOD, {})
        result = run_study(name, args.seed, args.trials, workdir, bounds=bounds, corners=corners,
                           batch=args.batch, cores=args.cores, method=method, bounds_path=args.bounds,
                           base=base, choices=choices, spec_path=args.spec)
    except (StudyError, specs.SpecError, figures.FigureError, decks.DeckError) as error:
        print(f"study error: {error}", file=sys.stderr)
        return 2
    path = os.path.join(args.out, f"{name}.json")
    write_study(result, path)
    best = result["best"]
    print(f"wrote {path}; best trial {best}" if best is not None else f"wrote {path}; no trial completed")
    return 0 if best is not None else 1


if __name__ == "__main__":
    sys.exit(main())
