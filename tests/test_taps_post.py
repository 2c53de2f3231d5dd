"""Tests of the taps post script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "post" / "taps.py"
CASES = ROOT / "tests" / "cases" / "taps"


def run_post(run_dir):
    """Run the script on a run folder and return its exit code and figures."""
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    print(f"{run_dir.name}: exit {result.returncode}, {figures} {result.stderr.strip()}")
    return result.returncode, figures, result.stderr


def run_case(name, tmp_path):
    shutil.copy(CASES / name / "run.log", tmp_path / "run.log")
    return run_post(tmp_path)


def test_ideal_ladder(tmp_path):
    code, figures, _ = run_case("ideal", tmp_path)
    assert code == 0
    assert figures["reversals"] == 0
    assert figures["worst_step_error_pct"] < 0.01


def test_doubled_step_is_100_percent(tmp_path):
    code, figures, _ = run_case("step_doubled", tmp_path)
    assert code == 0
    assert figures["reversals"] == 0
    assert figures["worst_step_error_pct"] == pytest.approx(100, abs=0.01)


def test_swapped_pair_is_one_reversal(tmp_path):
    code, figures, _ = run_case("swapped_pair", tmp_path)
    assert code == 0
    assert figures["reversals"] == 1
    assert figures["worst_step_error_pct"] == pytest.approx(200, abs=0.01)


@pytest.mark.parametrize("name", ["worst_first", "worst_last"])
def test_worst_step_found_at_either_end(name, tmp_path):
    # a 0.7 step (30%) and a 1.2 step (20%), in both orders
    code, figures, _ = run_case(name, tmp_path)
    assert code == 0
    assert figures["reversals"] == 0
    assert figures["worst_step_error_pct"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("missing_vref", "vref_11"),
    ("garbled_number", "vref_9"),
    ("missing_vdd", "vdd"),
])
def test_bad_log_fails(name, message, tmp_path):
    code, figures, stderr = run_case(name, tmp_path)
    assert code != 0
    assert figures == {}
    assert message in stderr


def test_missing_log_fails(tmp_path):
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "run.log" in stderr


def test_unset_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
