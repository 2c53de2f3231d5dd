"""Tests of the read_ones post script."""
import pathlib

import pytest

from post_script import figures, run_post

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "read_ones.py"
CASES = ROOT / "tests" / "cases" / "read_ones"


def run(tmp_path, log_name, deck=True, vdd="1.8"):
    files = {"run.sp": CASES / "deck.sp" if deck else None, "run.log": CASES / log_name if log_name else None}
    return run_post(SCRIPT, tmp_path, files, vdd)


@pytest.mark.parametrize("log_name, expected", [
    # worst cell in the first read and the later column
    ("clean.log", {"bit_errors": 0, "one_window_mv": 300, "one_window_read": 1, "one_window_column": 1,
                   "vrl_strobe_max_v": 0.71}),
    # a 1 above its reference in the later read and the first column, read as 0; the read level
    # highest in the first read
    ("one_wrong.log", {"bit_errors": 1, "one_window_mv": -50, "one_window_read": 2, "one_window_column": 0,
                       "vrl_strobe_max_v": 0.75}),
    # worst cell in the later read and the later column
    ("reordered.log", {"bit_errors": 0, "one_window_mv": 20, "one_window_read": 2, "one_window_column": 1,
                       "vrl_strobe_max_v": 0.71}),
])
def test_known_answers(tmp_path, log_name, expected):
    found = figures(run(tmp_path, log_name))
    assert found["bits_read"] == 4
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("log_name", ["missing.log", "garbled.log", None])
def test_bad_log_fails(tmp_path, log_name):
    assert run(tmp_path, log_name).returncode != 0


def test_missing_deck_fails(tmp_path):
    assert run(tmp_path, "clean.log", deck=False).returncode != 0


def test_missing_supply_fails(tmp_path):
    assert run(tmp_path, "clean.log", vdd="").returncode != 0
