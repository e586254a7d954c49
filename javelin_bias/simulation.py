"""Operating points and kit files of the simulations"""

import os
import shutil
import subprocess
import tempfile

from javelin_bias import kit as facts
from javelin_bias import spec as specs

# Input current at which the copy gain is held, in uA
COPY_POINT_UA = 15.0

# Input current of the supply and mismatch points, in uA
MID_POINT_UA = 25.0

# Lowest voltage across M2 in the compliance sweep, in V
COMPLIANCE_LOW_V = 0.3

# OSDI models that the kit's .spiceinit loads
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# ngspice evaluates the OSDI devices on two OpenMP threads unless num_threads says otherwise, and it
# ignores OMP_NUM_THREADS. Two such runs on two cores took five times as long as two runs of one thread,
# so every deck and start-up file of the project sets one thread before its first analysis.
ONE_THREAD = "set num_threads=1"


class KitError(specs.FieldError):
    """A kit file that a simulation needs and cannot find."""


def kit_folder(*parts, folder=None, error=KitError):
    """The kit's ngspice folder, or folder, holding each of parts; a missing one raises error naming PDK_ROOT."""
    if folder is None:
        folder = os.path.join(os.environ.get("PDK_ROOT", ""), facts.KIT, "libs.tech", "ngspice")
    if not os.path.isdir(folder):
        raise error("PDK_ROOT", f"{folder} does not exist")
    for part in parts:
        if not os.path.exists(os.path.join(folder, part)):
            raise error("PDK_ROOT", f"{folder} holds no {part}")
    return folder


def write_spiceinit(folder, error=KitError):
    """Write the kit's .spiceinit into folder, with one thread for ngspice."""
    kit = kit_folder(".spiceinit", error=error)
    with open(os.path.join(kit, ".spiceinit")) as handle:
        text = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text.rstrip("\n") + "\n" + ONE_THREAD + "\n")


def libraries(mirrors):
    """Corner libraries of every device that the mirror specs use, in the kit's device order."""
    used = {getattr(spec, field) for spec in mirrors for field in ("device", "generator_device", "sink_device")}
    names = []
    for device, entry in facts.DEVICES.items():
        if device in used and entry["corners"] not in names:
            names.append(entry["corners"])
    return names


def run_ngspice(deck, error, timeout, what, spiceinit=True):
    """Output of one batch run of a deck in a folder of its own, with the kit's .spiceinit and one thread.

    A missing ngspice, a time-out and a run that exits non-zero raise error naming ngspice.
    """
    if shutil.which("ngspice") is None:
        raise error("ngspice", f"ngspice is not on PATH; it runs {what}")
    with tempfile.TemporaryDirectory() as folder:
        if spiceinit:
            write_spiceinit(folder, error=error)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise error("ngspice", f"{what} took more than {timeout} s") from None
    if result.returncode != 0:
        raise error("ngspice", f"exited with {result.returncode} on {what}: {result.stderr.strip()[-400:]}")
    return result.stdout
