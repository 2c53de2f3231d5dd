"""Tests of the pin-capacitance post script."""
import pytest

from post_script import ROOT, figures, run_post

SCRIPT = ROOT / "benches" / "post" / "pin_caps.py"
CASES = ROOT / "tests" / "cases" / "pin_caps"


def run(tmp_path, log_name, deck="deck.sp", vdd="1.8"):
    files = {"run.sp": deck and CASES / deck, "run.log": log_name and CASES / log_name}
    return run_post(SCRIPT, tmp_path, files, vdd)


def test_known_capacitances(tmp_path):
    # 54, 3.452 and 5.1 fC over 1.8 V
    got = figures(run(tmp_path, "largest_first.log"))
    assert got["cin_we_ff"] == pytest.approx(30.0)
    assert got["cin_d0_ff"] == pytest.approx(1.9178, abs=1e-4)
    assert got["cin_pre_ff"] == pytest.approx(2.8333, abs=1e-4)


@pytest.mark.parametrize("log_name, largest", [("largest_first.log", 30.0), ("largest_last.log", 30.0)])
def test_largest_found_in_either_order(tmp_path, log_name, largest):
    assert figures(run(tmp_path, log_name))["cin_max_ff"] == pytest.approx(largest)


def test_half_supply_doubles_capacitance(tmp_path):
    assert figures(run(tmp_path, "largest_first.log", vdd="0.9"))["cin_we_ff"] == pytest.approx(60.0)


@pytest.mark.parametrize("log_name", ["falling.log", "missing.log", "garbled.log", None])
def test_bad_log_fails(tmp_path, log_name):
    result = run(tmp_path, log_name)
    assert result.returncode != 0
    assert "cin_max_ff" not in result.stdout


@pytest.mark.parametrize("deck", ["deck_no_integrator.sp", "deck_two_windows.sp", None])
def test_bad_deck_fails(tmp_path, deck):
    assert run(tmp_path, "largest_first.log", deck=deck).returncode != 0
