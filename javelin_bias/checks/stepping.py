"""Gmin or source stepping in the log of one ngspice run"""

import os
import re
import shutil
import subprocess
import tempfile

# The rule is stepping.awk beside this module, which signoff runs as the mc bench's post script
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "stepping.awk")
RESULT = re.compile(r"^stepping = ([01])\n$")


class LogError(ValueError):
    """A log that does not tell how its operating point was reached."""


def stepping(text, figure="ratio_pct"):
    """1 when the log shows stepping, else 0, by stepping.awk.

    The log must hold a line "FIGURE = number" for the run to count as finished;
    one without it, or a script that cannot run, raises LogError.
    """
    if shutil.which("awk") is None:
        raise LogError("awk is not on PATH; it runs the stepping rule")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "run.log")
        with open(path, "w") as handle:
            handle.write(text)
        result = subprocess.run(["awk", "-v", f"figure={figure}", "-f", SCRIPT, path], capture_output=True,
                                text=True, timeout=60)
    if result.returncode != 0:
        raise LogError(result.stderr.strip() or f"stepping.awk exited with {result.returncode}")
    match = RESULT.match(result.stdout)
    if not match:
        raise LogError(f"stepping.awk printed {result.stdout.strip()!r}, not 'stepping = 0' or 'stepping = 1'")
    return int(match.group(1))
