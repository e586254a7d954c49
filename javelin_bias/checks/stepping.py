"""Gmin or source stepping in the log of one ngspice run

The mc bench's post script in signoff is stepping.awk beside this file, because
a Python start costs 40 ms in each of 1,800 runs. This module reads a log by
the same rules for tools/run_cost.py, and tests/test_stepping.py holds the two
to the same answers on every case.
"""

import re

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
