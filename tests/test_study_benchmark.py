"""Study benchmark on one corner"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "study_benchmark.py")
RESULT_LINE = re.compile(r"^(batched|unbatched): (\d+) ngspice process(?:es)?, [0-9.]+ s$", re.M)


def benchmark(work, *arguments, timeout=120):
    print(f"running study_benchmark.py {' '.join(arguments)}")
    result = subprocess.run([sys.executable, SCRIPT, "--work", str(work), *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=timeout)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


@pytest.fixture(scope="module")
def two_corners(tmp_path_factory):
    """One run of both ways at tt and sf, shared by the tests that read it."""
    return benchmark(tmp_path_factory.mktemp("benchmark"), "--corners", "tt,sf", "--cores", "2", timeout=600)


def test_one_process_per_corner_batched_and_per_candidate_unbatched(two_corners):
    processes = {way: int(count) for way, count in RESULT_LINE.findall(two_corners.stdout)}
    assert processes == {"batched": 2, "unbatched": 6}, two_corners.stdout + two_corners.stderr
    assert two_corners.returncode == 0, two_corners.stderr
    assert "summary: " in two_corners.stdout


def test_unknown_corner(tmp_path):
    result = benchmark(tmp_path, "--corners", "nokit", timeout=60)
    assert result.returncode == 2
    assert "--corners" in result.stderr and "nokit" in result.stderr


def test_no_core(tmp_path):
    result = benchmark(tmp_path, "--cores", "0", timeout=60)
    assert result.returncode == 2
    assert "--cores" in result.stderr


def load_script():
    import importlib.util

    spec = importlib.util.spec_from_file_location("study_benchmark", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures_of(values):
    return {tag: {"tt": {(27.0, 1.2): dict(values.get(tag, {"vin_max_mv": 500.0, "ratio_sigma_pct": 0.4}))}}
            for tag in ("nominal", "short", "long")}


def test_compare_just_inside_and_just_past_the_tolerance():
    script = load_script()
    base = figures_of({})
    # The tolerance is relative to the larger of the two, so 1.0102 is the first step past it
    for factor, agrees in ((1.0099, True), (1.0102, False), (1 / 1.0099, True), (1 / 1.0102, False)):
        other = figures_of({"short": {"vin_max_mv": 500.0 * factor, "ratio_sigma_pct": 0.4}})
        for first, second in ((base, other), (other, base)):
            if agrees:
                assert script.compare(first, second) > 0
            else:
                with pytest.raises(script.BenchmarkError):
                    script.compare(first, second)


def test_compare_holds_small_figures_to_the_floor():
    script = load_script()
    zero = figures_of({"long": {"vin_max_mv": 0.0, "ratio_sigma_pct": 0.4}})
    assert script.compare(zero, figures_of({"long": {"vin_max_mv": 0.0009, "ratio_sigma_pct": 0.4}}))
    with pytest.raises(script.BenchmarkError):
        script.compare(zero, figures_of({"long": {"vin_max_mv": 0.0011, "ratio_sigma_pct": 0.4}}))


def test_compare_holds_the_sigma_of_the_first_candidate_only():
    script = load_script()
    base = figures_of({})
    assert script.compare(base, figures_of({"long": {"vin_max_mv": 500.0, "ratio_sigma_pct": 0.6}}))
    with pytest.raises(script.BenchmarkError):
        script.compare(base, figures_of({"nominal": {"vin_max_mv": 500.0, "ratio_sigma_pct": 0.6}}))


def test_sf_corner_agrees_within_one_percent(two_corners):
    # The candidates of 15 um fingers whose 5 uA point at sf, 125 C, 1.32 V came out 0.16 % off in Iout lie
    # outside the range of cornerMOSlv.lib and cannot be built; the candidates within it agree
    assert two_corners.returncode == 0, two_corners.stderr
    assert "candidates at tt, sf;" in two_corners.stdout
    # 360 figures at each corner: three candidates at nine points, the mismatch sigma of the first only
    assert "figures: all 720 agree" in two_corners.stdout
