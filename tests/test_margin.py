"""Tests of the read-margin post script."""
import pytest

from post_script import ROOT, figures, run_post

SCRIPT = ROOT / "benches" / "post" / "margin.py"
CASES = ROOT / "tests" / "cases" / "margin"


def run(tmp_path, log_name, vdd="1.8"):
    return run_post(SCRIPT, tmp_path, {"run.log": log_name and CASES / log_name}, vdd)


def below(value, true, width=2.5):
    """A margin printed as a bound: at most the true value and within the search's last bracket of it."""
    return true - width <= value <= true + 1e-6


def test_known_margins_worst_column_last(tmp_path):
    # RBL(0) 1.80, RBL(1) 1.30, CREF 1.60; vx0 +10 mV but +50 mV in column 15, vx1 -20 mV but -70 mV in column 0
    got = figures(run(tmp_path, "worst_last.log"))
    assert below(got["half0_mv"], 150.0)
    assert got["half0_column"] == 15
    assert below(got["half1_mv"], 230.0)
    assert got["half1_column"] == 0
    # the offsets' spread counts: 500 - (10 + 70) in column 0, 500 - (50 + 20) in column 15
    assert below(got["margin_mv"], 420.0)
    assert got["margin_column"] == 0
    assert below(got["margin_mv_c15"], 430.0)
    assert 50.0 <= got["vx0_mv_c15"] <= 52.5
    assert -72.5 <= got["vx1_mv_c0"] <= -70.0
    assert below(got["half0_mv_c7"], 190.0)
    assert got["rbl0_v_c3"] == pytest.approx(1.80)
    assert got["cref1_v_c3"] == pytest.approx(1.60)
    assert got["read_errors"] == 0


def test_known_margins_worst_column_first(tmp_path):
    got = figures(run(tmp_path, "worst_first.log"))
    assert below(got["half0_mv"], 150.0)
    assert got["half0_column"] == 0
    assert below(got["half1_mv"], 230.0)
    assert got["half1_column"] == 15
    assert below(got["margin_mv"], 420.0)
    assert got["margin_column"] == 15


def test_searches_of_different_lengths(tmp_path):
    got = figures(run(tmp_path, "sides_differ.log"))
    assert below(got["margin_mv"], 420.0, width=8.0)
    assert 50.0 <= got["vx0_mv_c15"] <= 54.5


def test_wide_bracket_gives_its_worse_end(tmp_path):
    # vx1 -20 mV (-70 mV in column 0) inside a 32 mV bracket: half1 = CREF - RBL(1) + vx1 is 230 mV at
    # column 0, printed as a bound at most one bracket below it
    got = figures(run(tmp_path, "wide_one.log"))
    assert below(got["half1_mv"], 230.0, width=32.5)
    assert got["half1_mv"] < 230.0 - 2.5
    assert below(got["half0_mv"], 150.0)


def test_offset_sign_moves_the_half_margins(tmp_path):
    # vx0 -30 mV widens the 0 side and vx1 +25 mV the 1 side, and the window by both, 500 + 30 + 25; the
    # margin is the swing less the larger offset, 500 - 30
    got = figures(run(tmp_path, "negative_offset.log"))
    assert below(got["half0_mv"], 230.0)
    assert below(got["half1_mv"], 325.0)
    assert below(got["window_mv_c0"], 555.0, width=5.0)
    assert below(got["margin_mv"], 470.0)


@pytest.mark.parametrize("log_name, half0, half1", [("both_positive.log", 180.0, 320.0),
                                                    ("both_negative.log", 220.0, 280.0)])
def test_offsets_of_one_sign_do_not_cancel(tmp_path, log_name, half0, half1):
    # vx0 = vx1 = +20 mV, or both -20 mV: the window stays the 500 mV swing, the margin is 500 - 20
    got = figures(run(tmp_path, log_name))
    assert below(got["window_mv_c5"], 500.0, width=5.0)
    assert below(got["margin_mv"], 480.0)
    assert below(got["margin_mv_c15"], 480.0)
    assert below(got["half0_mv"], half0)
    assert below(got["half1_mv"], half1)
    assert got["unbounded_offsets"] == 0


@pytest.mark.parametrize("log_name, worst, other", [("same_sign.log", 3, 12), ("same_sign_reversed.log", 12, 3)])
def test_larger_offset_on_either_side_either_order(tmp_path, log_name, worst, other):
    # the larger offset is vx0 (-45 mV) in the worst column, vx1 (-40 mV) in the next; elsewhere +30 mV
    # on one side and +10 mV on the other
    got = figures(run(tmp_path, log_name))
    assert below(got["margin_mv"], 455.0)
    assert got["margin_column"] == worst
    assert below(got[f"margin_mv_c{other}"], 460.0)
    assert below(got[f"window_mv_c{worst}"], 540.0, width=5.0)
    assert below(got["margin_mv_c0"], 470.0)
    assert below(got["margin_mv_c8"], 470.0)
    assert below(got["margin_mv_c15"], 470.0)


def test_undecided_read_of_zero_counts_as_failed(tmp_path):
    # column 6's 0-side search leaves Q at mid-supply at RBL - CREF = 10.00 mV: a failed read, so it
    # bounds the flip from below; the nearest clear 0 read, at 13.54 mV, is the end that counts
    got = figures(run(tmp_path, "undecided_at_flip.log"))
    assert got["vx0_mv_c6"] == pytest.approx(13.54, abs=0.05)
    assert got["undecided_search_reads"] == 1


def test_undecided_read_of_one_counts_as_zero(tmp_path):
    # column 3's 1-side flip is at -20 mV, but the read at -23.00 mV leaves Q at mid-supply: it counts
    # as a 0 and bounds the flip from above; the nearest clear 1 read, at -26.44 mV, is the end that counts
    got = figures(run(tmp_path, "undecided_one.log"))
    assert got["vx1_mv_c3"] == pytest.approx(-26.44, abs=0.05)
    assert got["undecided_search_reads"] == 1


def test_one_sided_search_that_bounds_the_margin(tmp_path):
    # column 4's reads of 1 all gave 1, the last near the window's top: vx1 is at least the highest
    got = figures(run(tmp_path, "bounded_one.log"))
    assert got["bounded_flips"] == 1
    assert got["bounded_c4"] == 1
    assert 250.0 < got["vx1_mv_c4"] < 256.0
    assert got["half1_column"] != 4
    # the swing term takes the offset's size at the end found, 500 - 250 to 256 mV, and is no bound
    assert got["unbounded_offsets"] == 1
    assert got["unbounded_offset_c4"] == 1
    assert got["margin_column"] == 4
    assert 244.0 <= got["margin_mv"] <= 250.0


def test_wrong_and_undecided_reads_counted(tmp_path):
    assert figures(run(tmp_path, "read_wrong.log"))["read_errors"] == 2


@pytest.mark.parametrize("log_name", ["unbounded_one.log", "unbounded_zero.log", "never_decided.log", "coarse.log", "missing.log", "garbled.log",
                                      "empty_value.log", "same_sign_missing.log", "same_sign_garbled.log", None])
def test_bad_input_fails(tmp_path, log_name):
    result = run(tmp_path, log_name)
    assert result.returncode != 0
    assert "margin_mv =" not in result.stdout


def test_missing_supply_fails(tmp_path):
    assert run(tmp_path, "worst_last.log", vdd="x").returncode != 0
