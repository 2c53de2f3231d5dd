"""Tests of the screen prediction's bookkeeping."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import screen  # noqa: E402
from model.params import load_parameters  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model" / "params.json"


def say(text):
    print(f"test_model_screen: {text}", flush=True)


def test_taps_run_outward_from_k_pin():
    say("outward tap order")
    assert screen.tap_order(0, 15) == [13, 14, 12, 15, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
    assert screen.tap_order(10, 15) == [13, 14, 12, 15, 11, 10]
    assert screen.tap_order(14, 15) == [14, 15]
    assert screen.tap_order(3, 5) == [5, 4, 3]


def test_failure_at_k_pin_counts_on_both_sides():
    say("K_PIN in both results")
    assert screen.side_results({13}) == (13, 13)
    assert screen.side_results({13, 15, 4}) == (13, 13)
    assert screen.side_results({14, 15, 9, 5}) == (14, 9)
    assert screen.side_results(set()) == (16, 16)
    assert screen.side_results({2}) == (16, 2)


def test_worst_over_passes_in_both_orders():
    say("merge of two passes, both orders")
    first, second = (14, 9), (15, 11)
    assert screen.merge(first, second) == (14, 11)
    assert screen.merge(second, first) == (14, 11)
    assert screen.merge((16, 16), (15, 16)) == (15, 16)
    assert screen.merge((15, 16), (16, 16)) == (15, 16)
    assert screen.merge((16, 3), (16, 16)) == (16, 3)
    assert screen.merge((16, 16), (16, 3)) == (16, 3)


def test_checkerboard_words():
    say("pattern words")
    assert screen.pattern_word(0, False) == 0x5555
    assert screen.pattern_word(1, False) == 0xAAAA
    assert screen.pattern_word(2, True) == 0xAAAA


def test_effective_pause_adds_the_cycles_between_write_and_read():
    say("row pauses")
    timing = screen.Timing()
    # row 0: 16 write cycles less WE's fall, the pause, then RE's rise in its read cycle
    assert timing.effective_pause(0, 1000) == pytest.approx((80 - 3 + 1000 + 1) * 4e-9)
    assert timing.effective_pause(15, 1000) == pytest.approx((5 - 3 + 1000 + 75 + 1) * 4e-9)
    longer = screen.Timing(read_cycle=6)
    assert longer.effective_pause(15, 1000) > longer.effective_pause(0, 1000)


def test_screen_sides_and_passes():
    say("a long pause fails 0s above K_PIN, a strong 1 fails below at low taps")
    p, _ = load_parameters(PARAMS)
    bits, columns = screen.predict_screen(p, 128, 0, 15)
    assert len(columns) == 16 and set(bits) == {0, 1, 2, 3}
    for above, below in columns:
        assert above == 16 or above >= 13
        assert below == 16 or below <= 13
    # pass order does not change the worst over passes
    _, reversed_columns = screen.predict_screen(p, 128, 0, 15, passes=(3, 2, 1, 0))
    assert reversed_columns == columns
    long_bits, long_columns = screen.predict_screen(p, 200_000_000, 10, 15)
    assert all(above == 13 and below == 13 for above, below in long_columns)
    assert long_bits[1][(0, 1)][0] == 13


def test_screen_command_prints_every_column(capsys):
    say("command line")
    assert screen.main(["--params", str(PARAMS), "--pause-us", "10", "--tap-low", "10", "--tap-high", "15"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("column")]
    assert len(lines) == 16
    assert lines[0].startswith("column 0 above ") and " below " in lines[0]


def test_screen_command_fails_on_a_missing_parameter_file(tmp_path):
    say("missing parameter file")
    assert screen.main(["--params", str(tmp_path / "none.json"), "--pause-us", "10", "--tap-low", "10",
                        "--tap-high", "15"]) == 1
