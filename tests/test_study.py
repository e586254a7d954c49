"""Sizing study"""

import dataclasses
import json
import os
import shutil
import subprocess
import sys

import pytest

from javelin_bias import kit, simulation
from javelin_bias.spec import MirrorSpec
from javelin_bias.study import deck as decks
from javelin_bias.study import figures
from javelin_bias.study import run as studies

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROWS, CORNERS = figures.read_rows(ROOT)
GATED = [row for row in ROWS if not row["stretch"]]
STORED = os.path.join(CASES, "study_two_batches.json")
HV_SPEC = os.path.join(ROOT, "specs", "body_mirror_pmos_hv.toml")
HV_BOUNDS = os.path.join(ROOT, "studies", "hv", "bounds_devices.toml")


def results(margins):
    """Row results with the given margins and stretch flags taken from the limits."""
    stretch = {row["name"]: row["stretch"] for row in ROWS}
    return {name: {"value": 0.0, "margin": value, "stretch": stretch[name]} for name, value in margins.items()}


def trial(number, margins, devices=None):
    record = {"number": number, "status": "complete", "rows": results(margins)}
    if devices is not None:
        record["devices"] = devices
    return record


MET = {"compliance": 0.2, "supply": 0.1, "mismatch": 0.5, "copy_gain": 0.7, "bias_current": -0.1}


# Rows and margins

def test_rows_come_from_the_limits():
    names = {row["name"] for row in ROWS}
    print(f"study rows: {sorted(names)}; corners {CORNERS}")
    assert {"input_voltage", "ratio_error", "body_current", "compliance", "supply", "mismatch",
            "copy_gain"} <= names
    assert CORNERS == ["tt", "ss", "ff", "sf", "fs"]
    assert figures.grid(ROWS) == ([-40.0, 27.0, 125.0], [0.9, 1.2, 1.32])


@pytest.mark.parametrize("row", GATED, ids=lambda row: row["name"])
def test_margin_just_past_each_limit(row):
    limit = row["max"]
    assert figures.margin(limit, limit) == 0
    assert figures.margin(limit, limit * (1 - 1e-6)) > 0
    assert figures.margin(limit, limit * (1 + 1e-6)) < 0


def test_margin_refuses_garbled_input():
    for limit, value in ((0.0, 1.0), (-1.0, 1.0), (1.0, float("nan")), (1.0, float("inf"))):
        with pytest.raises(figures.FigureError):
            figures.margin(limit, value)


def test_worst_picks_the_largest_value_in_both_orders():
    row = {"name": "compliance", "figure": "droop_pct", "max": 2.0, "stretch": False,
           "temps": [-40.0, 27.0], "supplies": [0.9, 1.2]}
    for first, second in ((1.0, 1.5), (1.5, 1.0)):
        table = {"tt": {(27.0, 1.2): {"droop_pct": first}}, "ss": {(-40.0, 0.9): {"droop_pct": second}}}
        point = figures.worst(row, table)
        expected = "tt" if first > second else "ss"
        assert point["value"] == 1.5 and point["corner"] == expected


def test_worst_keeps_to_the_row_points():
    row = {"name": "body_current", "figure": "body_pct", "max": 1.0, "stretch": False,
           "temps": [125.0], "supplies": [0.9]}
    table = {"tt": {(27.0, 0.9): {"body_pct": 9.0}, (125.0, 0.9): {"body_pct": 2.0},
                    (125.0, 1.2): {"body_pct": 8.0}}}
    assert figures.worst(row, table) == {"value": 2.0, "corner": "tt", "temp": 125.0, "vdd": 0.9}
    with pytest.raises(figures.FigureError):
        figures.worst(row, {"tt": {(27.0, 0.9): {"body_pct": 9.0}}})
    with pytest.raises(figures.FigureError):
        figures.worst(row, {"tt": {(125.0, 0.9): {"vin_max_mv": 9.0}}})


def test_ranking_caps_the_reachable_rows_in_both_orders():
    # Trial 1 meets every reachable row; trial 2 misses compliance a little but is far better out of reach
    meets = trial(1, dict(MET, input_voltage=-1.0, ratio_error=-9.0, body_current=-40.0))
    trades = trial(2, dict(MET, compliance=-0.01, input_voltage=-0.5, ratio_error=-2.0, body_current=-5.0))
    for order in ((meets, trades), (trades, meets)):
        assert figures.best_trial(list(order))["number"] == 1


def test_ranking_among_trials_at_the_band_in_both_orders():
    worse = trial(1, dict(MET, input_voltage=-1.0, ratio_error=-9.0, body_current=-40.0))
    better = trial(2, dict(MET, compliance=0.11, input_voltage=-1.0, ratio_error=-9.0, body_current=-30.0))
    for order in ((worse, better), (better, worse)):
        assert figures.best_trial(list(order))["number"] == 2


def test_ranking_among_trials_that_miss_in_both_orders():
    small = trial(1, dict(MET, supply=-0.05, input_voltage=-1.0, ratio_error=-9.0, body_current=-40.0))
    large = trial(2, dict(MET, supply=-0.5, input_voltage=-0.1, ratio_error=-1.0, body_current=-1.0))
    for order in ((small, large), (large, small)):
        assert figures.best_trial(list(order))["number"] == 1


def test_attempt_ranks_by_its_own_row_in_both_orders():
    low_input = trial(1, dict(MET, input_voltage=-0.4, ratio_error=-9.0, body_current=-40.0))
    low_body = trial(2, dict(MET, input_voltage=-1.0, ratio_error=-9.0, body_current=-20.0))
    for order in ((low_input, low_body), (low_body, low_input)):
        assert figures.best_trial(list(order), "input_voltage")["number"] == 1
        assert figures.best_trial(list(order), "body_current")["number"] == 2


def test_tie_goes_to_the_lower_trial_number_in_both_orders():
    first = trial(3, dict(MET, input_voltage=-1.0, ratio_error=-9.0, body_current=-40.0))
    second = trial(7, dict(MET, input_voltage=-1.0, ratio_error=-9.0, body_current=-40.0))
    for order in ((first, second), (second, first)):
        assert figures.best_trial(list(order))["number"] == 3


def test_failed_trials_never_rank():
    failed = {"number": 1, "status": "failed", "reason": "ngspice at ss exited with 1"}
    assert figures.best_trial([failed]) is None
    good = trial(2, dict(MET, input_voltage=-1.0, ratio_error=-9.0, body_current=-40.0))
    assert figures.best_trial([failed, good])["number"] == 2


def test_objective_orders_the_capped_key():
    assert figures.objective((0.0, -40.0, -900)) > figures.objective((-0.01, -1.0, -100))
    assert figures.objective((0.0, -1.0, -900)) > figures.objective((0.0, -2.0, -100))
    assert figures.objective((0.1, 0.0, -300)) > figures.objective((0.1, 0.0, -301))

    # A trial above the device count loses two points of the first key
    inside = figures.objective((0.05, 0.0, -390), 390, 390)
    assert figures.objective((0.06, 0.0, -391), 391, 390) < inside
    assert figures.objective((0.08, 0.0, -391), 391, 390) > inside


# Band, resolution and device count

OUT = {"input_voltage": -1.0, "ratio_error": -9.0, "body_current": -40.0}


def test_margins_are_floored_to_whole_points():
    assert figures.quantize(0.07) == 0.07
    assert figures.quantize(0.0699999) == 0.06
    assert figures.quantize(0.0681) == figures.quantize(0.0689) == 0.06
    assert figures.quantize(-0.001) == -0.01
    assert figures.quantize(0.0) == 0.0


def test_first_key_decides_in_both_orders():
    better = trial(1, dict(MET, compliance=0.07, **OUT), devices=500)
    worse = trial(2, dict(MET, compliance=0.05, **OUT), devices=100)
    for order in ((better, worse), (worse, better)):
        assert figures.best_trial(list(order))["number"] == 1


def test_second_key_decides_in_both_orders():
    # Both at the band; the out-of-reach margin is a point apart
    better = trial(1, dict(MET, compliance=0.3, input_voltage=-1.0, ratio_error=-9.0, body_current=-30.0),
                   devices=500)
    worse = trial(2, dict(MET, compliance=0.2, input_voltage=-1.0, ratio_error=-9.0, body_current=-30.02),
                  devices=100)
    for order in ((better, worse), (worse, better)):
        assert figures.best_trial(list(order))["number"] == 1


def test_device_count_decides_at_the_band_in_both_orders():
    # Both reach the band on every reachable row and tie out of reach
    few = trial(1, dict(MET, compliance=0.12, **OUT), devices=300)
    many = trial(2, dict(MET, compliance=0.30, **OUT), devices=400)
    for order in ((few, many), (many, few)):
        assert figures.best_trial(list(order))["number"] == 1
    assert figures.rank_key(few["rows"], devices=300) == (0.1, -40.0, -300)


def test_trials_within_a_point_tie_and_the_device_count_decides_in_both_orders():
    # Trial 21 of 476 devices at 6.81 % against trial 26 of 582 at 6.89 %, as in hv_seed12
    fewer = trial(21, dict(MET, compliance=0.2, input_voltage=0.0681, ratio_error=0.2, body_current=0.5), 476)
    more = trial(26, dict(MET, compliance=0.2, input_voltage=0.0689, ratio_error=0.2, body_current=0.5), 582)
    for order in ((fewer, more), (more, fewer)):
        assert figures.best_trial(list(order), out=())["number"] == 21

    # A point apart, the margin decides
    more["rows"]["input_voltage"]["margin"] = 0.0701
    for order in ((fewer, more), (more, fewer)):
        assert figures.best_trial(list(order), out=())["number"] == 26


def test_band_edge_in_both_orders():
    # Just inside the band ranks a point lower than just outside, whatever the device count
    inside = trial(1, dict(MET, compliance=0.0999, **OUT), devices=200)
    outside = trial(2, dict(MET, compliance=0.1001, **OUT), devices=390)
    for order in ((inside, outside), (outside, inside)):
        assert figures.best_trial(list(order))["number"] == 2
    assert figures.rank_key(inside["rows"], devices=200)[0] == 0.09
    assert figures.rank_key(outside["rows"], devices=390)[0] == 0.1


def test_trial_above_the_device_count_is_not_adopted_in_both_orders():
    at = trial(1, dict(MET, compliance=0.05, **OUT), devices=390)
    above = trial(2, dict(MET, compliance=0.30, **OUT), devices=391)
    for order in ((at, above), (above, at)):
        assert figures.best_trial(list(order), devices_max=390)["number"] == 1
        assert figures.best_trial(list(order))["number"] == 2
    assert figures.best_trial([above], devices_max=390) is None


def test_device_count_missing_or_garbled_fails():
    unknown = trial(1, dict(MET, **OUT))
    with pytest.raises(figures.FigureError):
        figures.best_trial([unknown], devices_max=390)
    for devices in (0, -5, 2.5, True, "300"):
        with pytest.raises(figures.FigureError):
            figures.rank_key(unknown["rows"], devices=devices)


def test_study_counts_the_devices_of_every_trial(tmp_path, monkeypatch):
    seen = {}

    def fake_round(batches, corners, temps, supplies, workdir, seed, cores, report):
        for candidates in batches.values():
            seen.update(candidates)
        return {number: ({tag: {} for tag in candidates}, {tag: "not simulated" for tag in candidates}, 1)
                for number, candidates in batches.items()}

    monkeypatch.setattr(studies, "run_round", fake_round)
    result = studies.run_study("counted", 3, 4, str(tmp_path), corners=["tt"], cores=1)
    from javelin_bias import floorplan
    for record in result["trials"]:
        spec = seen[f"t{record['number']}"]
        print(f"trial {record['number']}: {record['devices']} devices")
        assert record["devices"] == floorplan.device_count(spec)
    assert result["devices_max"] == kit.FORMS["sg13_lv_pmos"]["devices_max"] == 260


# Bounds

@pytest.mark.parametrize("bounds, bound", [
    ({"unit_w_um": (0.2, 20.0, 0.5)}, "bound unit_w_um"),
    ({"unit_w_um": (1.0, 10.01, 0.5)}, "bound unit_w_um"),
    ({"unit_w_um": (9.0, 8.0, 0.5)}, "bound unit_w_um"),
    ({"unit_l_um": (0.5, 10.01, 0.1)}, "bound unit_l_um"),
    ({"unit_l_um": (0.12, 2.0, 0.1)}, "bound unit_l_um"),
    ({"unit_l_um": (0.5, 8.005, 0.1)}, "bound unit_l_um"),
    ({"tail_ratio": (10.0, 51.0, 1.0)}, "bound tail_ratio"),
    ({"tail_ratio": (9.0, 50.0, 1.0)}, "bound tail_ratio"),
    ({"m": (0, 8, 1)}, "bound m"),
    ({"n": (1, 8, 0)}, "bound n"),
    ({"j": (4, 1, 1)}, "bound j"),
    ({"k": (2, 40.5, 2)}, "bound k"),
    ({"width": (1.0, 2.0, 0.5)}, "bound width"),
    ({"m": (1, "eight", 1)}, "bound m"),
    ({"m": (1, 8)}, "bound m"),
])
def test_bounds_outside_the_spec_stop_the_study(bounds, bound, tmp_path):
    with pytest.raises(studies.StudyError) as caught:
        studies.run_study("refused", 1, 1, str(tmp_path), bounds=bounds)
    print(f"refused: {caught.value}")
    assert caught.value.field == bound
    assert not os.listdir(tmp_path)


def test_default_bounds_are_accepted():
    assert studies.check_bounds(studies.BOUNDS) == studies.BOUNDS


def test_bad_study_arguments(tmp_path):
    for keywords, field in (({"seed": -1}, "seed"), ({"trials": 0}, "trials"), ({"corners": ["nokit"]}, "corners"),
                            ({"batch": 4}, "batch")):
        arguments = dict(name="refused", seed=1, trials=1, workdir=str(tmp_path))
        arguments.update(keywords)
        with pytest.raises(studies.StudyError) as caught:
            studies.run_study(**arguments)
        assert caught.value.field == field


# Decks

def test_deck_holds_the_copies_and_the_mismatch_switch():
    candidates = {"t0": MirrorSpec(), "t1": MirrorSpec(m=5, n=3), "t2": MirrorSpec(unit_l_um=2.0)}
    text = decks.batch_deck("Study batch 0 at ss", "ss", candidates, [-40.0, 27.0, 125.0], [0.9, 1.2, 1.32],
                            "/tmp/sweeps.raw", 1)
    copies = [line for line in text.splitlines() if line.startswith("X_")]
    print(f"{len(copies)} copies in a deck of three candidates")
    assert len(copies) == 3 * decks.copies_per_candidate() <= decks.DECK_COPIES
    assert sum(line.endswith("mm_ok=1") for line in copies) == 3 * decks.MISMATCH_COPIES
    assert sum(line.endswith("mm_ok=0") for line in copies) == 3 * 4
    assert "mos_ss_mismatch" in text
    assert text.count("dc Vu 5 50 1") == 1 and "foreach temperature -40 27 125" in text
    assert all("mm_ok={mm_ok}" in line for line in text.splitlines() if line.startswith("XM"))


def test_deck_refuses_a_batch_too_large_or_a_corner_the_kit_lacks():
    with pytest.raises(decks.DeckError) as caught:
        decks.batch_deck("x", "tt", {f"t{i}": MirrorSpec() for i in range(4)}, [27.0], [1.2], "/tmp/x.raw", 1)
    assert caught.value.field == "candidates"
    with pytest.raises(decks.DeckError) as caught:
        decks.batch_deck("x", "nokit", {"t0": MirrorSpec()}, [27.0], [1.2], "/tmp/x.raw", 1)
    assert caught.value.field == "corner"


def run_deck(folder, text):
    """Run one deck with ngspice in folder."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


@pytest.fixture(scope="module")
def small_raw(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("deck"))
    raw = os.path.join(folder, "sweeps.raw")
    print("running one deck of one candidate at tt, 27 C, 1.2 V")
    run_deck(folder, decks.batch_deck("Study test at tt", "tt", {"t0": MirrorSpec()}, [27.0], [1.2], raw, 1))
    return raw


def test_raw_file_gives_every_figure(small_raw):
    points, failed = figures.read_raw(small_raw, ["t0"], [27.0], [1.2])
    assert not failed
    values = points["t0"][(27.0, 1.2)]
    print(f"figures at tt, 27 C, 1.2 V: {values}")
    assert set(values) >= set(figures.FIGURES.values())
    assert 300 < values["vin_max_mv"] < 1000 and 0 < values["ratio_sigma_pct"] < 2


def test_truncated_raw_file_fails(small_raw, tmp_path):
    data = open(small_raw, "rb").read()
    for length in (len(data) // 2, len(data) - 100, 200):
        path = tmp_path / f"short_{length}.raw"
        path.write_bytes(data[:length])
        with pytest.raises(figures.FigureError):
            figures.read_raw(str(path), ["t0"], [27.0], [1.2])


def test_garbled_raw_file_fails(small_raw, tmp_path):
    data = open(small_raw, "rb").read()
    header = data.index(b"Variables:")
    for name, garbled in (("header", data[:header] + b"Varibles:" + data[header + 10:]),
                          ("text", b"this is not a raw file\n" * 20),
                          ("empty", b"")):
        path = tmp_path / f"{name}.raw"
        path.write_bytes(garbled)
        with pytest.raises(figures.FigureError):
            figures.read_raw(str(path), ["t0"], [27.0], [1.2])
    with pytest.raises(figures.FigureError):
        figures.read_raw(str(tmp_path / "missing.raw"), ["t0"], [27.0], [1.2])


def test_raw_file_with_other_plots_or_vectors_fails(small_raw):
    with pytest.raises(figures.FigureError):
        figures.read_raw(small_raw, ["t0"], [27.0, 125.0], [1.2])
    with pytest.raises(figures.FigureError):
        figures.read_raw(small_raw, ["t0"], [27.0], [0.9])
    points, failed = figures.read_raw(small_raw, ["t0", "t9"], [27.0], [1.2])
    assert "t9" in failed and "t0" in points


def test_mismatch_switch_off_equals_the_nominal_section(tmp_path):
    # One copy with mm_ok=0 under the mismatch section against the same copy under the nominal section
    kit = simulation.kit_folder()
    subckt = "\n".join(decks.candidate_subckt("t0", MirrorSpec()))
    osdi = "\n".join(f"pre_osdi {kit}/osdi/{name}.osdi" for name in simulation.OSDI)
    readings = {}
    for section in ("mos_tt", "mos_tt_mismatch"):
        text = f"""mm_ok check under {section}
.lib {kit}/models/cornerMOSlv.lib {section}
{subckt}
Vdd vdd 0 1.2
Iref vdd iref 0.5u
X1 vdd 0 iref in in out cand_t0 mm_ok=0
Iin in 0 25u
Vout out half 0
Ehalf half 0 vdd 0 0.5
.control
{simulation.ONE_THREAD}
{osdi}
op
print i(Vout)
.endc
.end
"""
        output = run_deck(str(tmp_path / section), text)
        line = next(line for line in output.splitlines() if line.startswith("i(vout) = "))
        readings[section] = float(line.split("=")[1])
    print(f"Iout at 25 uA: nominal {readings['mos_tt']:.9e}, mismatch with mm_ok=0 {readings['mos_tt_mismatch']:.9e}")
    assert readings["mos_tt"] == pytest.approx(readings["mos_tt_mismatch"], rel=1e-9)
    assert 20e-6 < readings["mos_tt"] < 30e-6


# Whole study

def small_study(folder):
    return studies.run_study("study_two_batches", 5, 2, folder, corners=["tt"], batch=1, cores=2)


def test_two_batch_study_reproduces_its_stored_result(tmp_path):
    result = small_study(str(tmp_path))
    with open(STORED) as handle:
        stored = json.load(handle)
    fresh = json.loads(json.dumps(result))
    for record in fresh["trials"]:
        print(f"trial {record['number']}: {record['status']} {record.get('key')}")
    assert fresh == stored

    # One ngspice process for each corner of each batch
    assert [run["ngspice_runs"] for run in fresh["runs"]] == [1, 1]
    for batch in ("batch_000", "batch_001"):
        logs = [name for name in os.listdir(tmp_path / batch) if os.path.isfile(tmp_path / batch / name / "run.log")]
        assert logs == ["tt"]


def test_failed_simulation_fails_its_trial_and_the_study_goes_on(tmp_path, monkeypatch):
    def fake_round(batches, corners, temps, supplies, workdir, seed, cores, report):
        outcome = {}
        for number, candidates in batches.items():
            reasons = {tag: "ngspice at tt exited with 1" for tag in candidates}
            outcome[number] = ({tag: {} for tag in candidates}, reasons, 1)
        return outcome

    monkeypatch.setattr(studies, "run_round", fake_round)
    result = studies.run_study("voided", 2, 3, str(tmp_path), corners=["tt"], batch=1, cores=1)
    assert [record["status"] for record in result["trials"]] == ["failed"] * 3
    assert all(record["reason"] == "ngspice at tt exited with 1" for record in result["trials"])
    assert result["best"] is None


def test_study_command_names_a_bad_bound(tmp_path):
    result = subprocess.run([sys.executable, "-m", "javelin_bias.study", "--seed",
                             "1", "--trials", "1", "--corners", "nokit", "--work", str(tmp_path),
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert "corners: " in result.stderr


# Attempt records

def test_attempt_records_of_the_stored_study(tmp_path):
    from javelin_bias.study import attempts

    study = attempts.load_study(STORED)
    written = attempts.records(study, STORED, 1)
    print({row: (record["best"], record["trial"]) for row, record in written.items()})
    assert set(written) == {"input_voltage", "ratio_error", "body_current"}
    # Trial 0 misses the supply row, so its first key is lower and trial 1 gives every record
    first = {trial["number"]: trial["key"][0] for trial in study["trials"]}
    assert first[0] < 0 <= first[1]
    for row, record in written.items():
        assert record["best"] == study["trials"][1]["rows"][row]["value"]
        assert record["trial"] == 1 and record["worst_at"]["corner"] == "tt"

    # Among trials of one first key, the row's least value gives the record
    tied = json.loads(json.dumps(study))
    tied["trials"][0]["rows"]["supply"]["margin"] = 0.5
    tied["trials"][0]["rows"]["supply"]["value"] = 1.5
    for row, record in attempts.records(tied, STORED, 1).items():
        values = {trial["number"]: trial["rows"][row]["value"] for trial in tied["trials"]}
        assert record["best"] == min(values.values()) and record["trial"] == min(values, key=values.get)


def test_attempt_records_refuse_bad_input(tmp_path):
    from javelin_bias.study import attempts

    study = attempts.load_study(STORED)
    with pytest.raises(attempts.AttemptError):
        attempts.records(study, STORED, 4)
    broken = json.loads(json.dumps(study))
    for record in broken["trials"]:
        record["rows"]["compliance"]["margin"] = -0.1
    with pytest.raises(attempts.AttemptError):
        attempts.records(broken, STORED, 1)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(open(STORED).read()[:500])
    with pytest.raises(attempts.AttemptError):
        attempts.load_study(str(garbled))
    with pytest.raises(attempts.AttemptError):
        attempts.load_study(str(tmp_path / "missing.json"))


def test_deck_holds_the_sink_devices():
    candidates = {"t0": MirrorSpec(), "t1": MirrorSpec(n=3)}
    text = decks.batch_deck("Study batch 0 at tt", "tt", candidates, [27.0], [1.2], "/tmp/sweeps.raw", 1)
    for tag in candidates:
        subckt = text[text.index(f".subckt cand_{tag} "):text.index(f".ends cand_{tag}")]
        for device in ("MB1", "MB2", "MB3", "MB4"):
            assert f"\nX{device} " in subckt and "sg13_lv_nmos" in subckt, f"{device} of {tag}"
    assert "Ib" not in text and "\nI" not in text.replace("\nIref_", "").replace("\nIin_", "")


def test_round_size_does_not_follow_the_cores(tmp_path, monkeypatch):
    seen = []

    def fake_round(batches, corners, temps, supplies, workdir, seed, cores, report):
        seen.append(sorted(batches))
        return {number: ({tag: {} for tag in candidates}, {tag: "not simulated" for tag in candidates}, 1)
                for number, candidates in batches.items()}

    monkeypatch.setattr(studies, "run_round", fake_round)
    orders = []
    for cores in (1, 2, 8):
        seen.clear()
        result = studies.run_study("rounds", 3, 7, str(tmp_path), corners=["tt"], cores=cores)
        orders.append((list(seen), [record["params"] for record in result["trials"]]))
    print(f"rounds of batches: {orders[0][0]}")
    assert orders[0] == orders[1] == orders[2]


# Directed studies

def test_bounds_file_narrows_the_default_box(tmp_path):
    path = tmp_path / "narrow.toml"
    path.write_text('method = "the longest L"\n[bounds]\nunit_l_um = [6.0, 8.0, 0.1]\nk = [36, 40, 2]\n')
    box, method, choices = studies.read_bounds(str(path))
    assert method == "the longest L" and choices == {}
    assert box["unit_l_um"] == (6.0, 8.0, 0.1) and box["k"] == (36, 40, 2)
    assert box["m"] == studies.BOUNDS["m"]
    assert studies.command("attempt3", 3, 48, str(path)).endswith(f"BOUNDS={path}")


@pytest.mark.parametrize("text, field", [
    ('[bounds]\nk = [36, 40, 2]\n', "method"),
    ('method = "x"\n', "bounds"),
    ('method = "x"\nseed = 3\n[bounds]\nk = [36, 40, 2]\n', "seed"),
    ('method = "x"\n[bounds]\ncell = [1, 2, 1]\n', "bound cell"),
    ('method = "x"\n[bounds]\nk = [36, 40]\n', "bound k"),
    ('method = "x"\n[bounds]\nk = [40, 36, 2]\n', "bound k"),
    ('method = "x"\n[bounds]\nunit_l_um = [0.05, 8.0, 0.1]\n', "bound unit_l_um"),
    ('method = "x"\n[bounds\n', "bounds"),
])
def test_bounds_file_refuses_bad_input(tmp_path, text, field):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(studies.StudyError) as caught:
        studies.read_bounds(str(path))
    print(caught.value)
    assert caught.value.field == field
    with pytest.raises(studies.StudyError) as caught:
        studies.read_bounds(str(tmp_path / "missing.toml"))
    assert caught.value.field == "bounds"


def test_attempt_record_names_its_command_change_and_current():
    from javelin_bias.study import attempts

    study = attempts.load_study(STORED)
    narrowed = json.loads(json.dumps(study))
    narrowed["bounds"]["k"] = [36, 40, 2]
    written = attempts.records(narrowed, STORED, 2)
    for record in written.values():
        assert record["changed"] == {"k": [36, 40, 2]}
        assert record["command"] == study["command"]
        assert record["worst_at"]["current_ua"] == pytest.approx(50.0)
    assert attempts.changed(study) == {}

    # A study without the input current of its worst points is refused
    for trial in narrowed["trials"]:
        for point in trial["rows"].values():
            point.pop("current_ua", None)
    with pytest.raises(attempts.AttemptError):
        attempts.records(narrowed, STORED, 2)


# Study of the hv form

def hv_base():
    return MirrorSpec.from_toml(HV_SPEC)


def test_hv_rows_come_from_the_hv_limits():
    rows, corners = figures.read_rows(ROOT, kit.FORMS["sg13_hv_pmos"]["signoff"])
    print(f"hv study rows: {[row['name'] for row in rows]}")
    assert [row["name"] for row in rows] == [row["name"] for row in ROWS]
    assert corners == CORNERS
    with pytest.raises(figures.FigureError):
        figures.read_rows(ROOT, "nokit")


def test_hv_deck_loads_the_hv_corner_library():
    base = hv_base()
    text = decks.batch_deck("Study batch 0 at fs", "fs", {"t0": base}, [27.0], [1.2], "/tmp/sweeps.raw", 1)
    libraries = [line for line in text.splitlines() if line.startswith(".lib ")]
    print("\n".join(libraries))
    assert [line.split()[1].rsplit("/", 1)[1] for line in libraries] == ["cornerMOSlv.lib", "cornerMOShv.lib"]
    assert all(line.endswith(" mos_fs_mismatch") for line in libraries)
    assert "sg13_hv_pmos w=" in text


def test_deck_of_mixed_generators_loads_both_libraries():
    base = hv_base()
    for first, second in (("sg13_lv_pmos", "sg13_hv_pmos"), ("sg13_hv_pmos", "sg13_lv_pmos")):
        candidates = {"t0": dataclasses.replace(base, generator_device=first),
                      "t1": dataclasses.replace(base, generator_device=second)}
        assert simulation.libraries(candidates.values()) == ["cornerMOSlv.lib", "cornerMOShv.lib"]
    assert simulation.libraries([MirrorSpec()]) == ["cornerMOSlv.lib"]
    assert simulation.libraries([MirrorSpec(generator_device="sg13_hv_pmos")]) == ["cornerMOSlv.lib",
                                                                                    "cornerMOShv.lib"]


def test_deck_refuses_a_kit_without_the_hv_library(tmp_path):
    os.makedirs(tmp_path / "models")
    (tmp_path / "models" / "cornerMOSlv.lib").write_text("* lv only\n")
    decks.batch_deck("x", "tt", {"t0": MirrorSpec()}, [27.0], [1.2], "/tmp/x.raw", 1, kit=str(tmp_path))
    with pytest.raises(decks.DeckError) as caught:
        decks.batch_deck("x", "tt", {"t0": hv_base()}, [27.0], [1.2], "/tmp/x.raw", 1, kit=str(tmp_path))
    print(caught.value)
    assert caught.value.field == "PDK_ROOT" and "cornerMOShv.lib" in caught.value.message


def test_hv_deck_with_mixed_generators_runs(tmp_path):
    base = hv_base()
    candidates = {"t0": base, "t1": dataclasses.replace(base, generator_device="sg13_hv_pmos")}
    raw = str(tmp_path / "sweeps.raw")
    print("running one hv deck of two candidates at tt, 27 C, 1.2 V")
    run_deck(str(tmp_path), decks.batch_deck("Study hv test at tt", "tt", candidates, [27.0], [1.2], raw, 1))
    points, failed = figures.read_raw(raw, list(candidates), [27.0], [1.2])
    assert not failed
    for tag, table in points.items():
        values = table[(27.0, 1.2)]
        print(f"{tag}: {values['vin_max_mv']:.1f} mV, {values['ratio_error_pct']:.2f} %, "
              f"sigma {values['ratio_sigma_pct']:.3f} %")
        assert 100 < values["vin_max_mv"] < 1000 and 0 < values["ratio_sigma_pct"] < 5


@pytest.mark.parametrize("low, refused", [(0.35, True), (0.39, True), (0.40, False)])
def test_hv_bound_under_the_least_length_is_refused(low, refused):
    bounds = dict(studies.BOUNDS, unit_l_um=(low, 1.0, 0.1))
    if not refused:
        assert studies.check_bounds(bounds, hv_base()) == bounds
        return
    with pytest.raises(studies.StudyError) as caught:
        studies.check_bounds(bounds, hv_base())
    print(f"refused: {caught.value}")
    assert caught.value.field == "bound unit_l_um"
    assert "sg13_hv_pmos" in caught.value.message

    # The lv base spec takes the same bound
    assert studies.check_bounds(bounds) == bounds


def test_hv_bound_is_refused_before_the_study_starts(tmp_path):
    bounds = dict(studies.BOUNDS, unit_l_um=(0.35, 1.0, 0.1))
    with pytest.raises(studies.StudyError) as caught:
        studies.run_study("refused", 1, 1, str(tmp_path), bounds=bounds, base=hv_base())
    assert caught.value.field == "bound unit_l_um"
    assert not os.listdir(tmp_path)


def test_bound_is_checked_with_each_choice():
    # L = 0.35 suits an lv generator but not an hv one
    bounds = dict(studies.BOUNDS, unit_l_um=(0.35, 1.0, 0.1))
    for devices in (["sg13_lv_pmos", "sg13_hv_pmos"], ["sg13_hv_pmos", "sg13_lv_pmos"]):
        with pytest.raises(studies.StudyError) as caught:
            studies.check_bounds(bounds, MirrorSpec(), {"generator_device": devices})
        assert caught.value.field == "bound unit_l_um"
    assert studies.check_bounds(bounds, MirrorSpec(), {"generator_device": ["sg13_lv_pmos"]}) == bounds


@pytest.mark.parametrize("choices, field", [
    ({"nofield": ["sg13_lv_pmos"]}, "choice nofield"),
    ({"unit_l_um": [0.5, 1.0]}, "choice unit_l_um"),
    ({"generator_device": ["sg13_lv_pmos", "nodevice"]}, "choice generator_device"),
    ({"generator_device": ["sg13_lv_nmos"]}, "choice generator_device"),
    ({"generator_device": "sg13_hv_pmos"}, "choice generator_device"),
    ({"generator_device": []}, "choice generator_device"),
    ({"generator_device": ["sg13_hv_pmos", 1]}, "choice generator_device"),
    ({"generator_device": ["sg13_hv_pmos", "sg13_hv_pmos"]}, "choice generator_device"),
    (["generator_device"], "choices"),
])
def test_bad_choices_are_refused(choices, field):
    with pytest.raises(studies.StudyError) as caught:
        studies.check_choices(choices, hv_base())
    print(f"refused: {caught.value}")
    assert caught.value.field == field


def test_unknown_device_is_named_in_a_bounds_file(tmp_path):
    path = tmp_path / "hv.toml"
    path.write_text('method = "x"\n[bounds]\nk = [20, 40, 2]\n'
                    '[choices]\ngenerator_device = ["sg13_hv_pmos", "nodevice"]\n')
    with pytest.raises(studies.StudyError) as caught:
        studies.read_bounds(str(path), hv_base())
    print(f"refused: {caught.value}")
    assert caught.value.field == "choice generator_device" and "nodevice" in caught.value.message
    path.write_text('method = "x"\n[bounds]\nk = [20, 40, 2]\n[choices]\nnofield = ["sg13_hv_pmos"]\n')
    with pytest.raises(studies.StudyError) as caught:
        studies.read_bounds(str(path), hv_base())
    assert caught.value.field == "choice nofield"


def test_hv_bounds_file_is_accepted():
    box, method, choices = studies.read_bounds(HV_BOUNDS, hv_base())
    print(f"hv box {box}, choices {choices}")
    assert box["unit_l_um"] == (0.7, 1.3, 0.1) and box["unit_w_um"] == (6.0, 10.0, 0.5)
    assert choices == {"generator_device": ["sg13_lv_pmos", "sg13_hv_pmos"]}

    # The base value of a searched length is never used, so an lv base at L = 0.3 um takes the hv choice
    assert studies.read_bounds(HV_BOUNDS, MirrorSpec(unit_l_um=0.3))[2] == choices


def test_choice_that_no_bound_mends_is_refused():
    # L is not searched here, so the hv generator meets the 0.3 um of the base spec
    bounds = {"k": (20, 40, 2)}
    with pytest.raises(studies.StudyError) as caught:
        studies.check_bounds(bounds, MirrorSpec(unit_l_um=0.3), {"generator_device": ["sg13_lv_pmos",
                                                                                      "sg13_hv_pmos"]})
    print(f"refused: {caught.value}")
    assert caught.value.field == "choice generator_device" and "unit_l_um" in caught.value.message


def test_hv_rows_are_all_binding():
    assert figures.out_of_reach("sg13_lv_pmos") == figures.OUT_OF_REACH
    assert figures.out_of_reach("sg13_hv_pmos") == ()


def test_hv_ranking_binds_every_gated_row_in_both_orders():
    # Trial 1 meets compliance, supply, mismatch and copy_gain but misses input_voltage by far;
    # trial 2 misses compliance a little and input_voltage a little
    far = trial(1, dict(MET, input_voltage=-0.5, ratio_error=0.1, body_current=0.5))
    near = trial(2, dict(MET, compliance=-0.01, input_voltage=-0.02, ratio_error=0.1, body_current=0.5))
    for order in ((far, near), (near, far)):
        assert figures.best_trial(list(order), out=())["number"] == 2
        assert figures.best_trial(list(order))["number"] == 1


def test_hv_ranking_among_trials_that_meet_in_both_orders():
    # The larger least margin over every gated row wins
    slim = trial(1, dict(MET, input_voltage=0.01, ratio_error=0.3, body_current=0.5))
    wide = trial(2, dict(MET, compliance=0.05, input_voltage=0.08, ratio_error=0.06, body_current=0.5))
    for order in ((slim, wide), (wide, slim)):
        assert figures.best_trial(list(order), out=())["number"] == 2
    assert figures.rank_key(wide["rows"], out=()) == (0.05, 0.0, 0)
    assert figures.rank_key(slim["rows"], out=()) == (0.01, 0.0, 0)


def test_hv_ranking_ignores_the_stretch_row():
    cheap = trial(1, dict(MET, bias_current=0.9, input_voltage=-0.1, ratio_error=0.1, body_current=0.5))
    costly = trial(2, dict(MET, bias_current=-5.0, input_voltage=-0.05, ratio_error=0.1, body_current=0.5))
    for order in ((cheap, costly), (costly, cheap)):
        assert figures.best_trial(list(order), out=())["number"] == 2


def test_hv_study_takes_the_base_spec_and_the_choice(tmp_path, monkeypatch):
    seen = []

    def fake_round(batches, corners, temps, supplies, workdir, seed, cores, report):
        for candidates in batches.values():
            seen.extend(candidates.values())
        return {number: ({tag: {} for tag in candidates}, {tag: "not simulated" for tag in candidates}, 1)
                for number, candidates in batches.items()}

    monkeypatch.setattr(studies, "run_round", fake_round)
    box, method, choices = studies.read_bounds(HV_BOUNDS, hv_base())
    result = studies.run_study("hv_choices", 11, 12, str(tmp_path), bounds=box, corners=["tt"], cores=1,
                               method=method, bounds_path="studies/hv/bounds_devices.toml", base=hv_base(),
                               choices=choices, spec_path="specs/body_mirror_pmos_hv.toml")
    drawn = sorted({spec.generator_device for spec in seen})
    print(f"{len(seen)} candidates, generator devices drawn: {drawn}")
    assert len(seen) == 12 and drawn == ["sg13_hv_pmos", "sg13_lv_pmos"]
    assert {(spec.cell, spec.device) for spec in seen} == {("body_mirror_pmos_hv", "sg13_hv_pmos")}
    assert all(0.7 <= spec.unit_l_um <= 1.3 and 4 <= spec.m <= 10 and spec.unit_w_um <= 10 for spec in seen)
    assert result["out_of_reach"] == [] and result["best_by_row"] == {}
    assert result["choices"] == {"generator_device": ["sg13_lv_pmos", "sg13_hv_pmos"]}
    assert result["base"]["cell"] == "body_mirror_pmos_hv"
    assert result["command"] == ("make study SEED=11 TRIALS=12 STUDY=hv_choices "
                                 "SPEC=specs/body_mirror_pmos_hv.toml BOUNDS=studies/hv/bounds_devices.toml")


def test_study_without_limits_for_its_cell_is_refused(tmp_path):
    with pytest.raises(studies.StudyError) as caught:
        studies.run_study("refused", 1, 1, str(tmp_path), base=MirrorSpec(cell="nocell"))
    assert caught.value.field == "cell"
    assert not os.listdir(tmp_path)


@pytest.mark.parametrize("spec_file, field", [("missing.toml", "spec: "),
                                              ("spec_missing_field.toml", "is missing"),
                                              ("spec_garbled_value.toml", "garbled value")])
def test_study_command_names_a_bad_spec_file(tmp_path, spec_file, field):
    path = os.path.join(CASES, spec_file)
    result = subprocess.run([sys.executable, "-m", "javelin_bias.study", "--seed", "1", "--trials", "1",
                             "--spec", path, "--work", str(tmp_path), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert field in result.stderr


HV_STUDIES = [(12, "hv_seed12", "bounds_model_width.toml", 32), (13, "hv_seed13", "bounds_devices.toml", 48)]


@pytest.mark.parametrize("seed, name, bounds, trials", HV_STUDIES, ids=[study[1] for study in HV_STUDIES])
def test_stored_hv_study_keeps_its_box_and_best_trial(seed, name, bounds, trials):
    with open(os.path.join(ROOT, "studies", name + ".json")) as handle:
        study = json.load(handle)
    box, method, choices = studies.read_bounds(os.path.join(ROOT, "studies", "hv", bounds), hv_base())
    assert study["bounds"] == {name: list(bound) for name, bound in box.items()}
    assert study["choices"] == choices and study["method"] == method
    # The base spec file has since taken the adopted sizing, so the stored base is checked as a spec of the hv
    # form with the searched fields of its best trial, because the base values of those are never used
    fields = dict(study["base"])
    fields.update(next(record for record in study["trials"] if record["number"] == study["best"])["params"])
    base = MirrorSpec(**{field: tuple(value) if isinstance(value, list) else value for field, value in fields.items()})
    assert study["out_of_reach"] == [] and (base.cell, base.device) == ("body_mirror_pmos_hv", "sg13_hv_pmos")
    assert study["command"] == (f"make study SEED={seed} TRIALS={trials} STUDY={name} "
                                f"SPEC=specs/body_mirror_pmos_hv.toml BOUNDS=studies/hv/{bounds}")
    for record in study["trials"]:
        params = record["params"]
        assert params["generator_device"] in choices["generator_device"]
        for name, (low, high, _) in box.items():
            assert low <= params[name] <= high, f"trial {record['number']}: {name} {params[name]}"

    # A study stored before the device count ranked by two keys, and its best is not ranked again
    if "devices_max" not in study:
        print(f"{name} was ranked by the two keys of its time; best trial {study['best']}")
        assert all(len(record["key"]) == 2 for record in study["trials"] if record["status"] == "complete")
        return

    # Rank the trials again with every gated row binding and the device count of the hv line
    best = figures.best_trial(study["trials"], out=(), devices_max=study["devices_max"])
    print(f"best trial {best['number']}: {best['params']}, {best['devices']} devices, key {best['key']}")
    assert best["number"] == study["best"] and best["devices"] <= kit.FORMS["sg13_hv_pmos"]["devices_max"]
    assert list(figures.rank_key(best["rows"], out=(), devices=best["devices"])) == best["key"]


def test_attempt_ranks_its_row_at_full_resolution_in_both_orders():
    # Within a point of each other, the lower figure of the row still gives the record
    lower = trial(1, dict(MET, input_voltage=-0.0310, ratio_error=-9.0, body_current=-40.0), devices=400)
    higher = trial(2, dict(MET, input_voltage=-0.0390, ratio_error=-9.0, body_current=-40.0), devices=100)
    for order in ((lower, higher), (higher, lower)):
        assert figures.best_trial(list(order), "input_voltage")["number"] == 1
        assert figures.best_trial(list(order))["number"] == 2


def test_attempt_takes_every_trial_that_meets_the_reachable_rows_in_both_orders():
    # The attempt record gives the best figure of any trial that meets the reachable rows, inside the band or not
    slim = trial(1, dict(MET, compliance=0.02, input_voltage=-0.3, ratio_error=-9.0, body_current=-40.0), 200)
    wide = trial(2, dict(MET, compliance=0.15, input_voltage=-0.6, ratio_error=-9.0, body_current=-40.0), 200)
    missed = trial(3, dict(MET, compliance=-0.001, input_voltage=-0.1, ratio_error=-9.0, body_current=-40.0), 200)
    for order in ((slim, wide, missed), (missed, wide, slim)):
        assert figures.best_trial(list(order), "input_voltage")["number"] == 1
        assert figures.best_trial(list(order))["number"] == 2
    assert figures.rank_key(slim["rows"], "input_voltage")[0] == 0.0
    assert figures.rank_key(missed["rows"], "input_voltage")[0] == -0.01
