"""Tests of the cell-window post script; the read-energy tests are in test_energy.py."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from post_script import figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(tmp_path, script, case, vdd="1.8"):
    if case:
        shutil.copy(CASES / script / case, tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{script}.py")], env=env,
                          capture_output=True, text=True)


def test_cell_known_window(tmp_path):
    got = figures(run(tmp_path, "cell", "nominal.log"))
    # Vtn 0.7 V on a 0.6 V read level: a 0 at 1.1 V has 0.5 V of drive, 50 mV under Vtn - 0.15 V
    assert got["vtn"] == pytest.approx(0.7)
    assert got["window_mv"] == pytest.approx(520.0)
    assert got["off_margin_mv"] == pytest.approx(50.0)
    assert got["on_margin_mv"] == pytest.approx(150.0)
    assert got["ioff_pa"] == pytest.approx(17.0)


def test_cell_zero_turning_on_is_negative(tmp_path):
    assert figures(run(tmp_path, "cell", "zero_on.log"))["off_margin_mv"] == pytest.approx(-150.0)


@pytest.mark.parametrize("case", ["missing.log", "garbled.log", None])
def test_cell_bad_input_fails(tmp_path, case):
    assert run(tmp_path, "cell", case).returncode != 0
