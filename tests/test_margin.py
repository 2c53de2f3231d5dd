"""Tests of the read-margin post script."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "margin.py"
CASES = ROOT / "tests" / "cases" / "margin"


def run(tmp_path, log_name, vdd="1.8"):
    if log_name:
        shutil.copy(CASES / log_name, tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_known_margins(tmp_path):
    got = figures(run(tmp_path, "nominal.log"))
    # rbl0 1.79, rbl1 1.30, cref 1.548 and 1.546, offset +12 mV
    assert got["half0_mv"] == pytest.approx(230.0)
    assert got["half1_mv"] == pytest.approx(258.0)
    assert got["margin_mv"] == pytest.approx(478.0)
    assert got["offset_mv"] == pytest.approx(12.0)
    assert got["read_errors"] == 0


def test_offset_sign_moves_the_half_margins_apart(tmp_path):
    got = figures(run(tmp_path, "negative_offset.log"))
    assert got["half0_mv"] == pytest.approx(254.0)
    assert got["half1_mv"] == pytest.approx(234.0)
    assert got["margin_mv"] == pytest.approx(478.0)


def test_wrong_reads_counted(tmp_path):
    assert figures(run(tmp_path, "read_wrong.log"))["read_errors"] == 2


@pytest.mark.parametrize("log_name", ["edge.log", "short_search.log", "missing.log", "garbled.log", None])
def test_bad_input_fails(tmp_path, log_name):
    assert run(tmp_path, log_name).returncode != 0


def test_missing_supply_fails(tmp_path):
    assert run(tmp_path, "nominal.log", vdd="x").returncode != 0
