import importlib.util
import os
import subprocess
import sys
from importlib.machinery import SourceFileLoader
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tools/logic"


def run_case(case, folder, *options, env=None):
    command = [sys.executable, str(RUNNER), "run", str(ROOT / "tests/cases" / f"logic_{case}.sv"),
               "--figure", "failures", "--figure", "cases", "--out", str(folder), *options]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def test_figures_printed(tmp_path):
    done = run_case("good", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "cases = 3"]


def test_failures_are_a_figure_not_an_error(tmp_path):
    done = run_case("failing", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "failures = 2" in done.stdout.splitlines()
    assert "FAIL case one: lock" in done.stdout


def test_check_fails_on_failures(tmp_path):
    assert run_case("failing", tmp_path, "--check").returncode == 1
    assert run_case("good", tmp_path, "--check").returncode == 0


@pytest.mark.parametrize("case, message", [
    ("missing", "no failures line"),
    ("garbled", "unreadable line: failures = x"),
    ("twice", "2 failures lines"),
    ("compile_error", "iverilog failed"),
    ("fatal", "vvp failed"),
])
def test_broken_runs_fail(tmp_path, case, message):
    done = run_case(case, tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert "failures =" not in done.stdout


def test_missing_simulator_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = run_case("good", tmp_path, env=env)
    assert done.returncode == 1
    assert "iverilog is not on PATH" in done.stderr


def test_figure_names_are_whole_words():
    loader = SourceFileLoader("logic_runner", str(RUNNER))
    runner = importlib.util.module_from_spec(importlib.util.spec_from_loader(loader.name, loader))
    loader.exec_module(runner)
    assert runner.figures("failures = 4\ncases = 9\n", ["failures", "cases"]) == {"failures": 4, "cases": 9}
    assert runner.figures("failures_low = 3\nfailures = 0\n", ["failures"]) == {"failures": 0}
    with pytest.raises(runner.RunError):
        runner.figures("failures = -1\n", ["failures"])
    with pytest.raises(runner.RunError):
        runner.figures("failures = 1 2\n", ["failures"])
