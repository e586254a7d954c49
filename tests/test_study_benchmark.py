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


def test_one_corner(tmp_path):
    result = benchmark(tmp_path, "--corners", "tt", "--cores", "2")
    processes = {way: int(count) for way, count in RESULT_LINE.findall(result.stdout)}
    assert processes == {"batched": 1, "unbatched": 3}, result.stdout + result.stderr
    assert result.returncode == 0, result.stderr
    assert "summary: " in result.stdout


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


def test_sf_corner_agrees_within_one_percent(tmp_path):
    # The candidates of 15 um fingers whose 5 uA point at sf, 125 C, 1.32 V came out 0.16 % off in Iout lie
    # outside the range of cornerMOSlv.lib and cannot be built; the candidates within it agree
    result = benchmark(tmp_path, "--corners", "sf", "--cores", "2", timeout=600)
    assert result.returncode == 0, result.stderr
