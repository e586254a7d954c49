"""Study benchmark on one corner"""

import os
import re
import subprocess
import sys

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
