"""Kit files and the thread count of the simulations"""

import os
import re
import subprocess

import pytest

from javelin_bias import bound, ekv, guess, netlist, rom, simulation
from javelin_bias.checks import resistance, xschem
from javelin_bias.spec import MirrorSpec, RomSpec
from javelin_bias.study import deck as decks

ANALYSIS = re.compile(r"^\s*(op|dc|ac|tran|noise)\b")


def control(text):
    """Lines of the .control section of a deck."""
    lines = text.splitlines()
    assert lines.count(".control") == 1, "the deck needs one .control section"
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def one_thread_first(text):
    """True when the deck sets one thread before its first analysis."""
    lines = control(text)
    first = next(index for index, line in enumerate(lines) if ANALYSIS.match(line))
    return simulation.ONE_THREAD in lines[:first]


def test_every_deck_writer_sets_one_thread_before_its_analysis(tmp_path):
    spec = MirrorSpec()
    roms = netlist.describe_rom([RomSpec()])
    size = bound.Size(100.0, 1.0, "none", (0.08,) * len(bound.TEMPS))
    written = {
        "study batch": decks.batch_deck("t", "tt", {"t0": spec}, [27.0], [1.2], str(tmp_path / "x.raw"), 1),
        "guess": guess._deck(spec, [(0.9, 5e-6, spec.iref_ua * 1e-6)], -40.0),
        "bound": bound.bound_deck("sg13_lv_pmos", "tt", [size], str(tmp_path / "b.raw")),
        "swing": bound.swing_deck("sg13_lv_pmos", "tt", 10.0, 1.0, 27.0, str(tmp_path / "s.raw")),
        "rom guess": rom.guess_deck(RomSpec(), roms),
        "rom read": rom.read_bench(RomSpec(), roms, {node: 0.5 for node in rom.guessed_nodes(roms[RomSpec().cell])}),
    }
    for name, text in written.items():
        print(f"{name}: {control(text)[:2]}")
        assert one_thread_first(text), name


def test_deck_with_the_thread_line_after_its_analysis_is_caught():
    text = "t\n.control\nop\nset num_threads=1\n.endc\n.end\n"
    assert not one_thread_first(text)
    assert one_thread_first(text.replace("op\nset num_threads=1", "set num_threads=1\nop"))


def test_spiceinit_is_the_kit_file_with_one_thread(tmp_path):
    simulation.write_spiceinit(str(tmp_path))
    written = (tmp_path / ".spiceinit").read_text().splitlines()
    with open(os.path.join(simulation.kit_folder(), ".spiceinit")) as handle:
        kit = handle.read().rstrip("\n").splitlines()
    assert written == kit + [simulation.ONE_THREAD]


def test_ngspice_reads_one_thread_from_the_spiceinit(tmp_path):
    simulation.write_spiceinit(str(tmp_path))
    (tmp_path / "run.sp").write_text("threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                                     "echo \"threads = $num_threads\"\n.endc\n.end\n")
    print("running ngspice with the project's .spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "threads = 1" in result.stdout.splitlines()


def test_runs_of_the_ekv_resistance_and_xschem_checks_take_the_spiceinit(tmp_path):
    (tmp_path / "ekv").mkdir()
    ekv.run_ngspice("check\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", [], str(tmp_path / "ekv"))
    resistance.run_deck("check\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", str(tmp_path / "resistance"))
    xschem.run_deck(["check", "R1 a 0 1k", ".control", "op", ".endc", ".end"], str(tmp_path / "xschem"), "check")
    for folder in ("ekv", "resistance", "xschem"):
        assert (tmp_path / folder / ".spiceinit").read_text().splitlines()[-1] == simulation.ONE_THREAD


def test_missing_kit_file_names_pdk_root(tmp_path, monkeypatch):
    with pytest.raises(simulation.KitError) as caught:
        simulation.kit_folder("models/nokit.lib")
    assert caught.value.field == "PDK_ROOT" and "models/nokit.lib" in caught.value.message
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(simulation.KitError) as caught:
        simulation.write_spiceinit(str(tmp_path))
    print(caught.value)
    assert caught.value.field == "PDK_ROOT"
    assert not (tmp_path / ".spiceinit").exists()


def test_kit_error_takes_the_caller_class(tmp_path):
    with pytest.raises(guess.GuessError) as caught:
        simulation.kit_folder("osdi", folder=str(tmp_path), error=guess.GuessError)
    assert caught.value.field == "PDK_ROOT"
    (tmp_path / "osdi").mkdir()
    assert simulation.kit_folder("osdi", folder=str(tmp_path)) == str(tmp_path)
