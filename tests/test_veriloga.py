"""The Verilog-A model: its compile, its stated ranges, the fit's helpers and the check's judging"""

import importlib.util
import os
import re
import shutil
import subprocess

import pytest

from javelin_bias.checks import veriloga

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "veriloga", "body_mirror.va")
CARDS = {"body_mirror_pmos": os.path.join(ROOT, "veriloga", "body_mirror_pmos.model"),
         "body_mirror_pmos_hv": os.path.join(ROOT, "veriloga", "body_mirror_pmos_hv.model")}
SPEC = importlib.util.spec_from_file_location("fit", os.path.join(ROOT, "veriloga", "fit.py"))
fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fit)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled by OpenVAF, as make views compiles it."""
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    out = tmp_path_factory.mktemp("osdi") / "body_mirror.osdi"
    print("compiling the model with OpenVAF")
    result = subprocess.run(["make", "--no-print-directory", "osdi", f"OSDI_OUT={out}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return str(out)


# Judging
@pytest.mark.parametrize("name", sorted(veriloga.TOLERANCES))
def test_each_tolerance_just_inside_and_just_outside(name):
    tolerance = veriloga.TOLERANCES[name]
    rows, _ = veriloga.judge({name: 10.0}, {name: 10.0 + 0.99 * tolerance})
    assert rows[0][4] is True
    rows, _ = veriloga.judge({name: 10.0}, {name: 10.0 - 1.01 * tolerance})
    assert rows[0][4] is False and rows[0][3] < 0


def test_worst_share_picked_in_both_orders():
    transistor = {"vin_max_mv": 500.0, "body_pct": 1.0}
    _, worst = veriloga.judge(transistor, {"vin_max_mv": 505.0, "body_pct": 1.09})
    assert worst[0] == "body_pct"
    _, worst = veriloga.judge(transistor, {"vin_max_mv": 509.0, "body_pct": 1.01})
    assert worst[0] == "vin_max_mv"


def test_missing_and_garbled_figures():
    with pytest.raises(veriloga.ModelError, match="the model printed no body_pct"):
        veriloga.judge({"body_pct": 1.0}, {})
    with pytest.raises(veriloga.ModelError, match="bias_ua has no tolerance"):
        veriloga.judge({"bias_ua": 1.0}, {"bias_ua": 1.0})
    assert veriloga.figures("droop_pct = 1.5\nnoise\n", ["droop_pct"], "run") == {"droop_pct": 1.5}
    with pytest.raises(veriloga.ModelError, match="printed no droop_pct"):
        veriloga.figures("change_pct = 1.5\n", ["droop_pct"], "run")
    with pytest.raises(veriloga.ModelError, match="droop_pct = none, which is not a number"):
        veriloga.figures("droop_pct = none\n", ["droop_pct"], "run")
    with pytest.raises(veriloga.ModelError, match="droop_pct = nan"):
        veriloga.figures("droop_pct = nan\n", ["droop_pct"], "run")


def test_missing_and_garbled_model_cards(tmp_path):
    name, text = veriloga.model_card(CARDS["body_mirror_pmos"])
    assert name == "body_mirror_pmos_model" and " k=26 " in text
    with pytest.raises(veriloga.ModelError, match="is missing"):
        veriloga.model_card(str(tmp_path / "none.model"))
    (tmp_path / "bad.model").write_text(".model m body_mirror k=twenty\n")
    with pytest.raises(veriloga.ModelError, match="holds no readable .model line"):
        veriloga.model_card(str(tmp_path / "bad.model"))
    (tmp_path / "other.model").write_text(".model m resistor r=1\n")
    with pytest.raises(veriloga.ModelError, match="holds no readable .model line"):
        veriloga.model_card(str(tmp_path / "other.model"))


def test_model_deck_drops_the_inner_nets_only():
    lines = veriloga.header("tt", 1.2, 27.0)
    deck = veriloga.model_deck(os.path.join(ROOT, "benches", "dc.sp"), lines, "body_mirror_pmos",
                               ["VDD", "VSS", "IREF", "IN", "BODY", "OUT"], CARDS["body_mirror_pmos"], MODEL)
    text = "\n".join(deck)
    assert "xdut." not in text and "isat" not in text and "XR7" not in text
    nodeset = next(line for line in deck if line.startswith(".nodeset"))
    assert re.fullmatch(r"\.nodeset v\(in\)=\{[^}]+\} v\(iref\)=\{[^}]+\}", nodeset), nodeset
    assert "Nmodel VDD VSS IREF IN BODY OUT body_mirror_pmos_model" in deck
    assert 'echo "vin_max_mv = $&vin_max_mv"' in deck and deck[deck.index(".control") + 1].startswith("pre_osdi")


def test_corners_come_from_the_specification(tmp_path):
    assert veriloga.corners() == {"tt": ("tt", 1.2, 27.0), "ss": ("ss", 0.9, 125.0), "ff": ("ff", 1.32, -40.0)}
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(veriloga.ModelError, match="has no corner ss, ff"):
        veriloga.corners(str(tmp_path / "limits.toml"))
    (tmp_path / "garbled.toml").write_text("[[corner\n")
    with pytest.raises(veriloga.ModelError, match="cannot be read"):
        veriloga.corners(str(tmp_path / "garbled.toml"))


# Fit helpers
def test_quadratic_through_three_temperatures():
    values = [2.0 + 0.01 * (temp - 27) - 1e-4 * (temp - 27) ** 2 for temp in (27.0, 125.0, -40.0)]
    value, first, second = fit.through_temperatures(values, [27.0, 125.0, -40.0])
    assert (round(value, 9), round(first, 9), round(second, 12)) == (2.0, 0.01, -1e-4)


def test_stated_ranges_are_read_and_held(tmp_path):
    stated = fit.ranges()
    assert stated["k"] == (1.0, 1000.0) and stated["lam_t2"] == (-1e-3, 1e-3)
    assert all(name in stated for name in ("vin3_t2", "lnisd", "nd", "g3", "sv", "ibias_t2", "xlow", "xhigh"))


def test_missing_and_garbled_sweep_output(tmp_path):
    path = tmp_path / "dc.txt"
    with pytest.raises(fit.FitError, match="was not written"):
        fit.waves(str(path), 2)
    path.write_text("".join(f"{index} {index * 2} {index} {index * 3}\n" for index in range(6)))
    sweep, (first, second) = fit.waves(str(path), 2)
    assert list(sweep) == list(range(6)) and list(second) == [index * 3 for index in range(6)]
    path.write_text("1 2 3\n" * 5)
    with pytest.raises(fit.FitError, match="3 columns, not 4"):
        fit.waves(str(path), 2)
    path.write_text("1 2 x 4\n" * 5)
    with pytest.raises(fit.FitError, match="not numbers"):
        fit.waves(str(path), 2)
    path.write_text("1 2 3 4\n")
    with pytest.raises(fit.FitError, match="holds 1 points"):
        fit.waves(str(path), 2)


def test_committed_cards_say_they_are_generated_and_hold_their_ranges():
    stated = fit.ranges()
    for cell, path in CARDS.items():
        with open(path) as handle:
            assert handle.readline().startswith(f"* {cell}, model card generated by veriloga/fit.py")
        _, text = veriloga.model_card(path)
        for field in text.split()[3:]:
            name, value = field.split("=")
            low, high = stated[name]
            assert low <= float(value) <= high, (cell, name)


# The model in ngspice
def deck_with(card_text, osdi):
    return ["range check", "Vdd vdd 0 1.2", "Iref vdd iref 0.2u", "Iin sink 0 10u", "Vsense in sink 0",
            "Nmodel vdd 0 iref in in out bad_model", card_text, "Vout out half 0", "Vhalf half 0 0.6",
            ".control", f"pre_osdi {osdi}", "op", 'echo "vin = $&v(in)"', ".endc", ".end"]


def test_model_runs_and_a_parameter_out_of_range_stops_it(tmp_path, osdi):
    _, text = veriloga.model_card(CARDS["body_mirror_pmos"])
    text = text.replace("body_mirror_pmos_model", "bad_model", 1)
    output, _ = veriloga.run(deck_with(text, osdi), str(tmp_path / "good"), "the model at one point")
    assert "vin = " in output
    broken = re.sub(r"\bk=26\b", "k=0.5", text)
    assert broken != text
    with pytest.raises(veriloga.ModelError, match="Parameter k is out of bounds"):
        veriloga.run(deck_with(broken, osdi), str(tmp_path / "bad"), "the model with k out of range")


def test_compile_error_stops_make_with_openvaf_message(tmp_path):
    with open(MODEL) as handle:
        text = handle.read()
    (tmp_path / "broken.va").write_text(text.replace("V(VDD, IN) <+ vin;", "V(VDD, IN) <+ vin_undeclared;"))
    result = subprocess.run(["make", "--no-print-directory", "osdi", f"VERILOGA={tmp_path / 'broken.va'}",
                             f"OSDI_OUT={tmp_path / 'broken.osdi'}"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout[-600:], result.stderr[-600:])
    assert result.returncode != 0
    assert "vin_undeclared" in result.stdout + result.stderr
    assert not (tmp_path / "broken.osdi").exists()
