"""Per-run cost of bench runs (tools/run_cost.py)"""

import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")
SPEC = importlib.util.spec_from_file_location("run_cost", os.path.join(ROOT, "tools", "run_cost.py"))
run_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_cost)

RUSAGE = """Subckt and Param expansion time = 1.21
Total iterations = 12
Total analysis time (seconds) = 0.17
"""


def test_parse_reads_every_field():
    found = run_cost.parse(RUSAGE)
    assert found == {"expansion_s": 1.21, "iterations": 12, "analysis_s": 0.17, "stepping": 0}


def test_parse_counts_stepping():
    assert run_cost.parse("Note: Starting dynamic gmin stepping\n" + RUSAGE)["stepping"] == 1


@pytest.mark.parametrize("dropped", ["Subckt and Param", "Total iterations", "Total analysis"])
def test_parse_refuses_a_missing_field(dropped):
    text = "\n".join(line for line in RUSAGE.splitlines() if not line.startswith(dropped))
    with pytest.raises(run_cost.CostError):
        run_cost.parse(text)


def test_deck_without_a_control_section_is_refused():
    with pytest.raises(run_cost.CostError):
        run_cost.with_rusage("title\nR1 a 0 1k\n.end\n")


def test_costs_a_run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "run_cost"), folder)
    assert run_cost.main([str(folder), "--count", "1", "--benches", "mc"]) == 0
    row = run_cost.cost_bench(str(folder / "spec"), "mc", 1)
    print(row)
    assert (row["runs"], row["devices"], row["resistors"], row["stepped"]) == (1, 0, 2, 0)
    assert row["wall_s"] > 0 and row["iterations"] >= 1


def test_missing_bench_folder_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "run_cost"), tmp_path / "run")
    assert run_cost.main([str(tmp_path / "run"), "--benches", "dc"]) == 2


def test_flatten_writes_one_device_for_each_finger():
    text = ("XM1 IN VG VDD BODY sg13_lv_pmos w=468u l=5.4u ng=78 m=1\n"
            "XM2 OUT VG VDD BODY sg13_lv_pmos w=6u l=5.4u ng=1 m=1\n"
            "R1 a b 12.5\n")
    lines = run_cost.flatten_fingers(text).splitlines()
    assert len(lines) == 78 + 2
    assert lines[0] == "XM1f1 IN VG VDD BODY sg13_lv_pmos w=6u l=5.4u ng=1 m=1"
    assert lines[77] == "XM1f78 IN VG VDD BODY sg13_lv_pmos w=6u l=5.4u ng=1 m=1"
    assert lines[78:] == ["XM2 OUT VG VDD BODY sg13_lv_pmos w=6u l=5.4u ng=1 m=1", "R1 a b 12.5"]
    with pytest.raises(run_cost.CostError, match="is not a number"):
        run_cost.flatten_fingers("XM1 a b c d sg13_lv_nmos w=wide l=1u ng=2 m=1\n")


def test_point_picks_one_folder(tmp_path):
    shutil.copytree(os.path.join(CASES, "run_cost"), tmp_path / "run")
    assert run_cost.cost_bench(str(tmp_path / "run" / "spec"), "mc", 5, point="tt_sample_1")["runs"] == 1
    with pytest.raises(run_cost.CostError, match="holds no run folder named tt_sample_9"):
        run_cost.cost_bench(str(tmp_path / "run" / "spec"), "mc", 5, point="tt_sample_9")
