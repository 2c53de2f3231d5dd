"""Tests of the bit-error post script."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "bit_errors.py"
CASES = ROOT / "tests" / "cases" / "bit_errors"


def run(tmp_path, log_name, vdd="1.8", figure=None, deck=True):
    if deck:
        shutil.copy(CASES / "deck.sp", tmp_path / "run.sp")
    if log_name:
        shutil.copy(CASES / log_name, tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd)
    args = [sys.executable, str(SCRIPT)] + ([figure] if figure else [])
    return subprocess.run(args, env=env, capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


@pytest.mark.parametrize("log_name, errors", [
    ("clean.log", "0"), ("one_wrong.log", "1"), ("undecided.log", "1"), ("inverted.log", "4")])
def test_counts_wrong_bits(tmp_path, log_name, errors):
    result = run(tmp_path, log_name)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"bits_read": "4", "bit_errors": errors}


def test_names_the_figure(tmp_path):
    result = run(tmp_path, "one_wrong.log", figure="errors")
    assert figures(result)["errors"] == "1"


def test_low_supply_threshold(tmp_path):
    # 0.9 V is a clean 1 at a 1.0 V supply, and undecided at 1.8 V
    assert figures(run(tmp_path, "undecided.log", vdd="1.0"))["bit_errors"] == "0"


@pytest.mark.parametrize("log_name", ["missing.log", "garbled.log"])
def test_bad_log_fails(tmp_path, log_name):
    assert run(tmp_path, log_name).returncode != 0


def test_missing_log_fails(tmp_path):
    assert run(tmp_path, None).returncode != 0


def test_missing_deck_fails(tmp_path):
    assert run(tmp_path, "clean.log", deck=False).returncode != 0


def test_missing_supply_fails(tmp_path):
    assert run(tmp_path, "clean.log", vdd="").returncode != 0
