"""The stepping figure of the mc bench's post script"""

import os
import subprocess
import sys

import pytest

from javelin_bias.checks import stepping

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.mark.parametrize("name, expected", [("stepping_clean.log", 0), ("stepping_gmin.log", 1),
                                            ("stepping_source.log", 1)])
def test_stepping_of_each_log(name, expected):
    assert stepping.stepping(read(name)) == expected


@pytest.mark.parametrize("name", ["stepping_unfinished.log", "stepping_garbled.log"])
def test_log_without_the_figure_is_refused(name):
    with pytest.raises(stepping.LogError):
        stepping.stepping(read(name))


def run(*args, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "javelin_bias.checks.stepping", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_post_script_reads_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(read("stepping_gmin.log"))
    result = run(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "stepping = 1"


@pytest.mark.parametrize("case", ["missing log", "no folder", "unfinished"])
def test_post_script_fails_without_a_finished_log(tmp_path, case):
    if case == "missing log":
        result = run(folder=tmp_path)
    elif case == "no folder":
        result = run()
    else:
        (tmp_path / "run.log").write_text(read("stepping_unfinished.log"))
        result = run(folder=tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "stepping =" not in result.stdout
