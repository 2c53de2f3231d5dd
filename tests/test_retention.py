"""Tests of the retention bench's ladder and read-back checks."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import retention  # noqa: E402
from stimulus import read_timing  # noqa: E402

VDD = 1.8


def log_for(bad_rows=(), bad_level=None, skip=None):
    lines = []
    for row in range(16):
        for column in range(16):
            name = f"row{row}_c{column}"
            if name == skip:
                continue
            want = (retention.PATTERN >> column) & 1
            level = VDD if want else 0.0
            if row in bad_rows and column == 1:
                level = VDD - level if bad_level is None else bad_level
            lines.append(f"{name:20s}=  {level:.6e}")
    return "\n".join(lines)


def test_ladder_is_geometric():
    pauses = retention.ladder(1e-6, 1.05)
    assert len(pauses) == 16
    assert pauses[0] == pytest.approx(1e-6)
    assert pauses[15] / pauses[14] == pytest.approx(1.05)
    assert retention.FINE_RATIO <= 1.10


def test_clean_log_passes_every_row():
    assert retention.row_results(log_for(), VDD) == [True] * 16


@pytest.mark.parametrize("bad", [0, 7, 15])
def test_wrong_bit_fails_its_row(bad):
    passed = retention.row_results(log_for(bad_rows=(bad,)), VDD)
    assert passed == [row != bad for row in range(16)]


def test_undecided_level_fails():
    passed = retention.row_results(log_for(bad_rows=(3,), bad_level=0.5 * VDD), VDD)
    assert not passed[3] and passed.count(False) == 1


def test_missing_measure_fails():
    with pytest.raises(SystemExit):
        retention.row_results(log_for(skip="row4_c9"), VDD)


def test_garbled_measure_fails():
    with pytest.raises(SystemExit):
        retention.row_results(log_for(skip="row2_c3") + "\nrow2_c3 = failed", VDD)


def test_boundary_between_pass_and_fail():
    pauses = [1.0, 2.0, 4.0, 8.0]
    assert retention.boundary(pauses, [True, True, False, False]) == (2.0, 4.0)


def test_boundary_takes_first_failure_in_either_order():
    # a late pass above a failure does not count, and the ladder may be listed in any order
    assert retention.boundary([1.0, 2.0, 4.0, 8.0], [True, False, True, False]) == (1.0, 2.0)
    assert retention.boundary([8.0, 4.0, 2.0, 1.0], [False, True, False, True]) == (1.0, 2.0)


def test_boundary_without_failure_or_pass():
    assert retention.boundary([1.0, 2.0], [True, True]) == (None, None)
    assert retention.boundary([1.0, 2.0], [False, False]) == (None, 1.0)


def test_schedule_reads_each_row_after_its_pause():
    timing = read_timing()
    pauses = retention.ladder(1e-6, 1.05)
    sequence = retention.schedule(timing, pauses)
    writes = {row: start for start, row, _ in sequence.writes}
    for read in sequence.reads:
        written = writes[read["row"]] + timing["t_su"] + timing["t_we"]
        assert read["re_rise"] - written == pytest.approx(pauses[read["row"]], rel=1e-9)


def test_schedule_refuses_overlapping_writes():
    with pytest.raises(SystemExit):
        retention.schedule(read_timing(), retention.ladder(1e-6, 1.001))
