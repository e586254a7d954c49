"""A testbench run on a SPICE view with the kit's models, shared by the tests"""

import os
import subprocess

from javelin_bias import simulation


def run_schematic(folder, view, deck, corner="tt", temp=27, vdd=1.2):
    """Run deck (title line first) on view in a new folder, with both pMOS corner libraries loaded."""
    kit = simulation.kit_folder("models/cornerMOSlv.lib", "models/cornerMOShv.lib")
    title, rest = deck.split("\n", 1)
    text = "\n".join([title, f".lib {kit}/models/cornerMOSlv.lib mos_{corner}",
                      f".lib {kit}/models/cornerMOShv.lib mos_{corner}", f".temp {temp:g}", f".param vdd={vdd:g}",
                      view, rest])
    folder.mkdir()
    (folder / "run.sp").write_text(text)
    simulation.write_spiceinit(str(folder))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)
