"""Gmin or source stepping in one bench run

signoff runs this after each run of the mc bench (the bench's post script).
It reads the run's ngspice log in $SIGNOFF_DIR and prints `stepping = 1`
when the operating point needed gmin stepping, source stepping or a
transient op, else `stepping = 0`. A missing log, or one without the bench's
figure, exits non-zero, so that the run is not counted as a clean one.
"""

import os
import re
import sys

# Notes of ngspice when Newton's method alone does not reach the operating point
STEPPING = re.compile(r"starting (dynamic |true )?gmin stepping|starting source stepping|transient op",
                      re.IGNORECASE)

# The figure that a finished run of the mc bench prints
FIGURE = re.compile(r"^ratio_pct = [-+0-9.eE]+$", re.MULTILINE)


class LogError(ValueError):
    """A log that does not tell how its operating point was reached."""


def stepping(text):
    """1 when the log shows stepping, else 0; a log without the bench's figure raises LogError."""
    if not FIGURE.search(text):
        raise LogError("the log holds no 'ratio_pct = number' line, so the run did not finish")
    return 1 if STEPPING.search(text) else 0


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if args:
        path = args[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("stepping: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
        print(f"stepping = {stepping(text)}")
    except OSError as error:
        print(f"stepping: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 2
    except LogError as error:
        print(f"stepping: {path}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
