"""The stepping figure of the mc bench's post script, and the Python call of it"""

import os
import shutil
import subprocess

import pytest

from javelin_bias.checks import stepping

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(ROOT, "javelin_bias", "checks", "stepping.awk")
LOGS = [("stepping_clean.log", 0), ("stepping_gmin.log", 1), ("stepping_source.log", 1)]
UNFINISHED = ["stepping_unfinished.log", "stepping_garbled.log"]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def post(folder=None, *args):
    """Run the post script as signoff does, with SIGNOFF_DIR set to folder."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(["awk", "-f", SCRIPT, *args], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("name, expected", LOGS)
def test_stepping_of_each_log(tmp_path, name, expected):
    assert stepping.stepping(read(name)) == expected
    (tmp_path / "run.log").write_text(read(name))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"stepping = {expected}\n"


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping",
                                  "Note: Starting source stepping", "Note: Starting 'transient op'"])
def test_each_note_counts_alone(tmp_path, note):
    text = read("stepping_clean.log").replace("Using SPARSE 1.3 as Direct Linear Solver",
                                              "Using SPARSE 1.3 as Direct Linear Solver\n" + note)
    assert stepping.stepping(text) == 1
    (tmp_path / "run.log").write_text(text)
    assert post(tmp_path).stdout == "stepping = 1\n"


@pytest.mark.parametrize("name", UNFINISHED)
def test_log_without_the_figure_is_refused(tmp_path, name):
    with pytest.raises(stepping.LogError):
        stepping.stepping(read(name))
    (tmp_path / "run.log").write_text(read(name))
    result = post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "stepping =" not in result.stdout


@pytest.mark.parametrize("case", ["missing log", "no folder", "empty log"])
def test_post_script_fails_without_a_log(tmp_path, case):
    if case == "missing log":
        result = post(tmp_path)
    elif case == "no folder":
        result = post()
    else:
        (tmp_path / "run.log").write_text("")
        result = post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "stepping =" not in result.stdout


def test_post_script_reads_a_named_log():
    result = post(None, os.path.join(CASES, "stepping_gmin.log"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "stepping = 1\n"


def test_named_figure_marks_a_finished_run():
    text = read("stepping_clean.log").replace("ratio_pct", "elapsed")
    print("running the rule with figure=elapsed")
    assert stepping.stepping(text, figure="elapsed") == 0
    with pytest.raises(stepping.LogError):
        stepping.stepping(text)


@pytest.mark.parametrize("line, finished", [("Total iterations = 12", True), ("Total iterations = 12  ", True),
                                             ("Total iterations = twelve", False), (" Total iterations = 12", False),
                                             ("Total iterations 12", False)])
def test_figure_line_must_hold_a_number(line, finished):
    text = "Note: Starting dynamic gmin stepping\n" + line + "\n"
    if finished:
        assert stepping.stepping(text, figure="Total iterations") == 1
    else:
        with pytest.raises(stepping.LogError):
            stepping.stepping(text, figure="Total iterations")


def test_missing_awk_is_refused(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(stepping.LogError) as caught:
        stepping.stepping(read("stepping_clean.log"))
    assert "awk" in str(caught.value)
