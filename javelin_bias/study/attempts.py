"""Attempt records of rows out of reach"""

import argparse
import json
import os
import sys

from javelin_bias.study import figures
from javelin_bias.study import run as studies


class AttemptError(ValueError):
    """A stored study that cannot give attempt records."""


def load_study(path):
    try:
        with open(path) as handle:
            study = json.load(handle)
    except FileNotFoundError:
        raise AttemptError(f"study: {path} does not exist") from None
    except json.JSONDecodeError as error:
        raise AttemptError(f"study: {path} is not valid JSON: {error}") from None
    for key in ("name", "seed", "trials", "limits", "out_of_reach", "method", "command", "bounds"):
        if key not in study:
            raise AttemptError(f"study: {path} has no {key}")
    return study


def changed(study):
    """Bounds of the study that differ from the default box."""
    return {name: list(bound) for name, bound in study["bounds"].items()
            if list(bound) != list(studies.BOUNDS.get(name, ()))}


def records(study, path, attempt):
    """One record for each row that no trial of the study meets."""
    if isinstance(attempt, bool) or not isinstance(attempt, int) or not 1 <= attempt <= 3:
        raise AttemptError(f"attempt: must be 1, 2 or 3, got {attempt!r}")
    complete = [trial for trial in study["trials"] if trial.get("status") == "complete"]
    if not complete:
        raise AttemptError(f"study: {path} has no complete trial")
    result = {}
    for row in study["limits"]:
        if any(trial["rows"][row]["stretch"] for trial in complete if row in trial["rows"]):
            continue
        if any(trial["rows"][row]["margin"] >= 0 for trial in complete):
            continue
        if row not in study["out_of_reach"]:
            raise AttemptError(f"row {row}: no trial meets it, but it is not a row out of reach")
        best = figures.best_trial(complete, row, tuple(study["out_of_reach"]))
        point = best["rows"][row]
        if "current_ua" not in point:
            raise AttemptError(f"row {row}: the study gives no input current of its worst point; "
                               "run it again with this version")
        result[row] = {
            "generator": f"{studies.GENERATOR}.attempts; do not edit",
            "row": row,
            "attempt": attempt,
            "method": study["method"],
            "changed": changed(study),
            "command": study["command"],
            "study": path,
            "seed": study["seed"],
            "trials": len(study["trials"]),
            "trial": best["number"],
            "params": best["params"],
            "best": point["value"],
            "limit": study["limits"][row],
            "margin": point["margin"],
            "worst_at": {"corner": point["corner"], "temp": point["temp"], "vdd": point["vdd"],
                         "current_ua": point["current_ua"]},
            "reachable_margin": best["key"][0],
        }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.study.attempts",
                                     description="Write the attempt records of a stored study.")
    parser.add_argument("study", help="stored study, studies/NAME.json")
    parser.add_argument("--attempt", type=int, default=1, help="attempt number, 1 to 3 (default 1)")
    parser.add_argument("--out", default="studies/attempts", help="folder of the records")
    args = parser.parse_args(argv)
    try:
        study = load_study(args.study)
        written = records(study, args.study, args.attempt)
    except AttemptError as error:
        print(f"attempt error: {error}", file=sys.stderr)
        return 2
    os.makedirs(args.out, exist_ok=True)
    for row, record in written.items():
        path = os.path.join(args.out, f"{row}_{args.attempt}.json")
        with open(path, "w") as handle:
            handle.write(json.dumps(record, indent=1) + "\n")
        print(f"wrote {path}: {record['best']:.4g} against {record['limit']:g} at {record['worst_at']['corner']}, "
              f"{record['worst_at']['current_ua']:.3g} uA, trial {record['trial']}")
    if not written:
        print("every row is met by some trial; no attempt record written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
