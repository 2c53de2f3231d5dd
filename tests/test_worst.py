"""Tests of the worst-of-measures post script."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "worst.py"
CASES = ROOT / "tests" / "cases" / "worst"


def run(tmp_path, log_name, *args, deck=True):
    if deck:
        shutil.copy(CASES / "deck.sp", tmp_path / "run.sp")
    if log_name:
        shutil.copy(CASES / log_name, tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    arguments = list(args) or ["acc", "access_ns", "max", "1e9"]
    return subprocess.run([sys.executable, str(SCRIPT)] + arguments, env=env, capture_output=True, text=True)


def figure(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    raise AssertionError(result.stdout + result.stderr)


@pytest.mark.parametrize("log_name", ["first.log", "middle.log", "last.log"])
def test_largest_found_anywhere(tmp_path, log_name):
    assert figure(run(tmp_path, log_name), "access_ns") == pytest.approx(3.0)


@pytest.mark.parametrize("log_name", ["first.log", "last.log"])
def test_smallest_found_anywhere(tmp_path, log_name):
    result = run(tmp_path, log_name, "acc", "fastest_ns", "min", "1e9")
    assert figure(result, "fastest_ns") == pytest.approx(1.0)


def test_prefix_selects_family(tmp_path):
    result = run(tmp_path, "last.log", "acc1_", "first_read_ns", "max", "1e9")
    assert figure(result, "first_read_ns") == pytest.approx(2.0)


@pytest.mark.parametrize("log_name", ["missing.log", "garbled.log", None])
def test_bad_input_fails(tmp_path, log_name):
    assert run(tmp_path, log_name).returncode != 0


def test_missing_deck_fails(tmp_path):
    assert run(tmp_path, "middle.log", deck=False).returncode != 0


def test_unknown_family_fails(tmp_path):
    assert run(tmp_path, "middle.log", "lat", "x", "max", "1").returncode != 0


def test_bad_usage_fails(tmp_path):
    assert run(tmp_path, "middle.log", "acc", "x", "worst", "1").returncode != 0
