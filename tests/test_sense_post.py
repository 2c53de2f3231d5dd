"""Tests of the sense amplifier post script."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "sense.py"
CASES = ROOT / "tests" / "cases" / "sense"


def run(tmp_path, log_name):
    if log_name:
        shutil.copy(CASES / log_name, tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_known_thresholds(tmp_path):
    values = figures(run(tmp_path, "nominal.log"))
    # bisection of 320 mV in 9 steps leaves 0.625 mV, so the midpoint is within 0.32 mV
    assert values["offset_after_zero_mv"] == pytest.approx(12.3, abs=0.32)
    assert values["offset_after_one_mv"] == pytest.approx(-5.1, abs=0.32)
    assert values["offset_mv"] == pytest.approx(12.3, abs=0.32)
    assert values["hysteresis_mv"] == pytest.approx(17.4, abs=0.64)


def test_known_times_and_kicks(tmp_path):
    values = figures(run(tmp_path, "nominal.log"))
    assert values["t_sa_one_ns"] == pytest.approx(0.7, abs=1e-6)
    assert values["t_sa_zero_ns"] == pytest.approx(0.6, abs=1e-6)
    assert values["t_sa_ns"] == pytest.approx(0.7, abs=1e-6)
    assert values["kick_one_mv"] == pytest.approx(4.0, abs=1e-6)
    assert values["kick_zero_mv"] == pytest.approx(-6.0, abs=1e-6)
    assert values["kick_mv"] == pytest.approx(6.0, abs=1e-6)


def test_worst_taken_from_the_other_read(tmp_path):
    values = figures(run(tmp_path, "worse_after_one.log"))
    assert values["t_sa_ns"] == pytest.approx(0.9, abs=1e-6)
    assert values["kick_mv"] == pytest.approx(8.0, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(-15.1, abs=0.32)
    assert values["offset_abs_mv"] == pytest.approx(15.1, abs=0.32)


@pytest.mark.parametrize("log_name", ["unbracketed.log", "short_search.log", "one_search.log", "missing.log",
                                      "garbled.log", "off_path.log", "q_early.log", None])
def test_bad_input_fails(tmp_path, log_name):
    assert run(tmp_path, log_name).returncode != 0
