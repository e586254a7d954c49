"""Starting guesses of the benches, and the step of the dc sweep"""

import os
import re
import shutil

import pytest

from javelin_bias import benches, guess, simulation
from javelin_bias import spec as specs
from schematic import run_schematic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = specs.load()
HV_SPEC = specs.load(os.path.join(ROOT, "specs", "body_mirror_pmos_hv.toml"))
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# Figures of the dc bench with and without the guess agree to 0.01 %
SAME = 1e-4

# Figures of the coarse and the fine dc sweep agree to 0.1 %. Newton's method stops within a relative
# tolerance of 1e-3 of each current, so the same point reached along two sweeps moves by up to 0.04 %
# (the vin_max_mv, ratio_error_pct and body_pct of the runs below); a worst point between the coarse
# steps would move a figure further.
SWEEP_SAME = 1e-3


@pytest.fixture(scope="module")
def guessed():
    return benches.guesses(SPEC)


# The supply range

def test_guess_within_the_supply_range(guessed):
    for vdd in (SPEC.vdd_min, SPEC.vdd_max):
        values = guessed.at("mc", vdd)
        print(f"guess at {vdd} V: {values}")
        assert set(values) == set(guess.NODES)


@pytest.mark.parametrize("vdd", [0.899, 1.321])
def test_guess_outside_the_supply_range_names_the_field(guessed, vdd):
    with pytest.raises(guess.GuessError) as error:
        guessed.at("mc", vdd)
    print(error.value)
    assert error.value.field == "vdd"
    with pytest.raises(guess.GuessError):
        guessed.nodeset("supply", vdd)


def test_nodeset_meets_the_operating_point_at_both_ends(guessed):
    # The deck's expression, read back and evaluated, against the schematic's operating point
    line = guessed.nodeset("dc")
    terms = {node: (float(offset), float(slope))
             for node, offset, slope in re.findall(r"v\((\S+?)\)=\{(\S+) \+ (\S+) \* vdd\}", line)}
    assert set(terms) == set(guess.NODES), line
    for vdd, point in zip((SPEC.vdd_min, SPEC.vdd_max), guessed.ends["dc"]):
        for node, (offset, slope) in terms.items():
            print(f"{node} at {vdd} V: deck {offset + slope * vdd:.4f}, op {point[node]:.4f}")
            assert offset + slope * vdd == pytest.approx(point[node], abs=2e-3)


# Missing or garbled input

def test_missing_value_is_refused():
    text = "\n".join(f"guess 0 {node} = 0.5" for node in guess.NODES[:-1])
    with pytest.raises(guess.GuessError) as error:
        guess.parse(text, 1)
    assert guess.NODES[-1] in str(error.value)


def test_garbled_value_is_refused():
    text = "\n".join(f"guess 0 {node} = {'0.5' if index else 'nan?'}" for index, node in enumerate(guess.NODES))
    with pytest.raises(guess.GuessError):
        guess.parse(text, 1)


def test_case_beyond_the_count_is_refused():
    text = "\n".join(f"guess {index} {node} = 0.5" for index in (0, 1) for node in guess.NODES)
    with pytest.raises(guess.GuessError):
        guess.parse(text, 1)


def test_missing_ngspice_is_refused(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(guess.GuessError) as error:
        guess.operating_points(SPEC, [(1.2, 25e-6, SPEC.iref_ua * 1e-6)], 27.0)
    assert error.value.field == "ngspice"


def test_bench_generator_stops_on_a_failed_guess(monkeypatch, tmp_path, capsys):
    def fail(spec, starts):
        raise guess.GuessError("ngspice", "exited with 1")

    monkeypatch.setattr(guess, "Guesses", fail)
    assert benches.main(["--out", str(tmp_path)]) == 2
    assert "ngspice" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# The same figures with and without the guess, a second simulation of the dc bench at ss, 125 C, 0.9 V

def run_at_ss_hot(tmp_path, spec, deck, name):
    with open(os.path.join(ROOT, "cells", spec.cell + ".spice")) as handle:
        view = handle.read()
    result = run_schematic(tmp_path / name, view, deck, corner="ss", temp=125, vdd=0.9)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found, result


def figures_agree(first, second, names, tolerance=SAME):
    """Every named figure in both runs, within tolerance; a missing one fails."""
    for name in names:
        assert name in first, f"{name} is missing from the first run"
        assert name in second, f"{name} is missing from the second run"
        print(f"  {name}: {first[name]:.7g} and {second[name]:.7g}")
        assert first[name] == pytest.approx(second[name], rel=tolerance), name


DC_FIGURES = ("vin_max_mv", "ratio_error_pct", "body_pct", "bias_ua", "copy_error_pct", "low_error_pct", "isat_ua")


@pytest.mark.parametrize("spec", [SPEC, HV_SPEC], ids=["lv", "hv"])
def test_guess_leaves_the_figures(tmp_path, spec):
    deck = benches.dc_bench(spec, benches.guesses(spec))
    lines = deck.splitlines()
    assert sum(line.startswith(".nodeset ") for line in lines) == 1
    bare = "\n".join(line for line in lines if not line.startswith(".nodeset ")) + "\n"
    with_guess, result = run_at_ss_hot(tmp_path, spec, deck, "with")
    assert result.returncode == 0, result.stdout + result.stderr
    without_guess, result = run_at_ss_hot(tmp_path, spec, bare, "without")
    assert result.returncode == 0, result.stdout + result.stderr
    figures_agree(with_guess, without_guess, DC_FIGURES)


def test_agreement_fails_on_a_missing_figure():
    full = {name: 1.0 for name in DC_FIGURES}
    short = {name: 1.0 for name in DC_FIGURES[1:]}
    for first, second in ((full, short), (short, full)):
        with pytest.raises(AssertionError):
            figures_agree(first, second, DC_FIGURES)


def test_agreement_fails_just_past_the_tolerance():
    for first, second in (({"bias_ua": 1.0}, {"bias_ua": 1.00011}), ({"bias_ua": 1.00011}, {"bias_ua": 1.0})):
        with pytest.raises(AssertionError):
            figures_agree(first, second, ["bias_ua"])
    figures_agree({"bias_ua": 1.0}, {"bias_ua": 1.00009}, ["bias_ua"])
    for first, second in (({"bias_ua": 1.0}, {"bias_ua": 1.0011}), ({"bias_ua": 1.0011}, {"bias_ua": 1.0})):
        with pytest.raises(AssertionError):
            figures_agree(first, second, ["bias_ua"], SWEEP_SAME)
    figures_agree({"bias_ua": 1.0}, {"bias_ua": 1.0009}, ["bias_ua"], SWEEP_SAME)


# The dc sweep in steps of DC_STEP_UA against the sweep in 1 uA steps, at ss, 125 C, 0.9 V

def test_coarse_step_is_a_divisor_of_the_figure_points():
    # Every point that a figure reads (the ends, 15 and 25 uA) lies on the coarse sweep
    for current in (SPEC.input_min_ua, simulation.COPY_POINT_UA, simulation.MID_POINT_UA, SPEC.input_max_ua):
        steps = (current - SPEC.input_min_ua) / benches.DC_STEP_UA
        assert steps == pytest.approx(round(steps)), current


@pytest.mark.parametrize("spec", [SPEC, HV_SPEC], ids=["lv", "hv"])
def test_coarse_sweep_finds_the_worst_of_the_fine_sweep(tmp_path, spec, monkeypatch):
    guessed = benches.guesses(spec)
    coarse = benches.dc_bench(spec, guessed)
    monkeypatch.setattr(benches, "DC_STEP_UA", 1.0)
    fine = benches.dc_bench(spec, guessed)
    assert f"dc Iin {spec.input_min_ua:g}u {spec.input_max_ua:g}u 1u" in fine
    assert coarse != fine
    found_coarse, result = run_at_ss_hot(tmp_path, spec, coarse, "coarse")
    assert result.returncode == 0, result.stdout + result.stderr
    found_fine, result = run_at_ss_hot(tmp_path, spec, fine, "fine")
    assert result.returncode == 0, result.stdout + result.stderr
    figures_agree(found_coarse, found_fine, DC_FIGURES, SWEEP_SAME)


# KLU as the solver of the mc bench against the default solver, a second simulation at ss, 125 C, 0.9 V

@pytest.mark.parametrize("spec", [SPEC, HV_SPEC], ids=["lv", "hv"])
def test_klu_leaves_the_mc_figure(tmp_path, spec):
    deck = benches.mc_bench(spec, benches.guesses(spec))
    lines = deck.splitlines()
    assert lines.count(".option klu") == 1
    default = "\n".join(line for line in lines if line != ".option klu") + "\n"
    with_klu, result = run_at_ss_hot(tmp_path, spec, deck, "klu")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Using KLU" in result.stdout + result.stderr
    without_klu, result = run_at_ss_hot(tmp_path, spec, default, "sparse")
    assert result.returncode == 0, result.stdout + result.stderr
    figures_agree(with_klu, without_klu, ["ratio_pct"])


# Inputs at which the dc bench reads a figure lie on its sweep, or the spec is refused

def test_default_inputs_lie_on_the_sweep():
    assert benches.sweep_index(SPEC, SPEC.input_max_ua) == round((SPEC.input_max_ua - SPEC.input_min_ua) / 5)
    assert benches.sweep_index(SPEC, simulation.COPY_POINT_UA) == 2


@pytest.mark.parametrize("fields", [{"input_min_ua": 4.0}, {"input_min_ua": 5.01}, {"input_max_ua": 52.0}])
def test_input_off_the_sweep_is_refused_before_anything_is_written(tmp_path, capsys, fields):
    spec_file = tmp_path / "spec.toml"
    spec_file.write_text(specs.MirrorSpec(**fields).to_toml())
    out = tmp_path / "out"
    assert benches.main(["--spec", str(spec_file), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "input_min_ua" in error and "not a point of its sweep" in error
    assert not out.exists()
