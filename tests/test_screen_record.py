"""Tests of the screen record's sequencer check and of undecided reads in the harness"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "screen"))
import screen  # noqa: E402

SCRIPT = ROOT / "benches" / "screen" / "screen.py"
UNKNOWN_BENCH = ROOT / "tests" / "cases" / "screen" / "unknown_tb.sv"
OTHER = "0" * 64
TAPS = [13, 14, 12, 15]


def folders_with(tmp_path, hashes):
    """Run folders, each with the hash given, or none where it is None."""
    folders = []
    for index, value in enumerate(hashes):
        folder = tmp_path / f"taps12-15_pass{index}"
        folder.mkdir()
        if value is not None:
            (folder / "sequencer.sha256").write_text(value + "\n")
        folders.append(folder)
    return folders


def test_committed_hash_is_the_files_at_head():
    committed = subprocess.run(["git", "show", "HEAD:logic/kiskadee_screen.sv"], cwd=ROOT, capture_output=True,
                               check=True).stdout
    assert screen.committed_sequencer_hash() == screen.file_hash(committed)
    assert len(screen.committed_sequencer_hash()) == 64


def test_matching_hashes_pass(tmp_path):
    committed = screen.committed_sequencer_hash()
    assert screen.sequencer_hash(folders_with(tmp_path, [committed] * 3), committed) == committed


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_mixed_hashes_fail(tmp_path, order):
    committed = screen.committed_sequencer_hash()
    hashes = [committed if first else OTHER for first in order] + [committed]
    with pytest.raises(screen.ScreenError, match="different sequencers"):
        screen.sequencer_hash(folders_with(tmp_path, hashes), committed)


@pytest.mark.parametrize("bad", [None, "", "not a hash"])
def test_missing_hash_fails(tmp_path, bad):
    committed = screen.committed_sequencer_hash()
    with pytest.raises(screen.ScreenError, match="pass1 has no sequencer hash"):
        screen.sequencer_hash(folders_with(tmp_path, [committed, bad, committed]), committed)


def test_hash_other_than_committed_fails(tmp_path):
    with pytest.raises(screen.ScreenError, match="not the one committed at HEAD"):
        screen.sequencer_hash(folders_with(tmp_path, [OTHER, OTHER]), screen.committed_sequencer_hash())


def test_no_folders_fail():
    with pytest.raises(screen.ScreenError, match="no run folders"):
        screen.sequencer_hash([], screen.committed_sequencer_hash())


def run_log(pass_index, undecided=None):
    """A finished run's log: sixteen reads at each tap, none failing but the undecided bit (tap, row, column)."""
    lines = ["Circuit: * screen"]
    time = 1_000_000
    for tap in TAPS:
        for row in range(16):
            want = screen.expected(pass_index, row)
            q, mask = f"{want:04x}", 0
            if undecided and undecided[:2] == (tap, row):
                mask = 1 << undecided[2]
                digits = list(q)
                digits[3 - undecided[2] // 4] = "X"
                q = "".join(digits)
            given = want ^ mask
            lines.append(f"screen read tap {tap} row {row} d 0000 q {q} given {given:04x} undecided {mask:04x} "
                         f"at {time} ps")
            time += 20_000
    for column in range(16):
        failing = undecided is not None and column == undecided[2]
        code = undecided[0] if failing else 16
        lines.append(f"screen column {column} fail_above {code if code >= 13 else 16} "
                     f"fail_below {code if code <= 13 else 16}")
    lines.append(f"screen done at {time} ps")
    return "\n".join(lines) + "\n"


def finished_runs(tmp_path, hashes, undecided=None):
    """Two finished runs, passes 0 and 1 over taps 12 to 15, as --reuse reads them."""
    netlist = tmp_path / "netlist"
    netlist.mkdir()
    for name in ("header.spice", "cells.spice"):
        (netlist / name).write_text("* stand-in\n")
    out = tmp_path / "out"
    stop = 1.1 * screen.clocks_needed(screen.MIN_PAUSE, TAPS, [0]) * screen.CLOCK
    for pass_index, value in enumerate(hashes):
        folder = out / f"taps12-15_pass{pass_index}"
        folder.mkdir(parents=True)
        (folder / "screen.sp").write_text(screen.deck(netlist.resolve(), folder / "screen.vvp", stop))
        (folder / "cpu_seconds").write_text("1.0\n")
        (folder / "commit").write_text("abc1234\n")
        (folder / "screen.log").write_text(run_log(pass_index, undecided if pass_index == 0 else None))
        if value is not None:
            (folder / "sequencer.sha256").write_text(value + "\n")
    return netlist, out


def write_record(netlist, out, record):
    command = [sys.executable, str(SCRIPT), "--netlist", str(netlist), "--out", str(out), "--reuse",
               "--taps", "12-15", "--passes", "0,1", "--record", str(record)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("hashes, message", [(["committed", OTHER], "different sequencers"),
                                             ([OTHER, "committed"], "different sequencers"),
                                             (["committed", None], "has no sequencer hash"),
                                             ([OTHER, OTHER], "not the one committed at HEAD")])
def test_record_refused(tmp_path, hashes, message):
    committed = screen.committed_sequencer_hash()
    hashes = [committed if value == "committed" else value for value in hashes]
    netlist, out = finished_runs(tmp_path, hashes)
    record = tmp_path / "screen-run.md"
    result = write_record(netlist, out, record)
    assert result.returncode != 0
    assert message in result.stderr
    assert "no record written" in result.stderr
    assert not record.exists()


def test_record_written_and_undecided_bit_counted_as_failure(tmp_path):
    committed = screen.committed_sequencer_hash()
    netlist, out = finished_runs(tmp_path, [committed, committed], undecided=(13, 3, 0))
    record = tmp_path / "screen-run.md"
    result = write_record(netlist, out, record)
    text = record.read_text()
    print(text)
    # the model is not compared here and a bit was undecided: both make the run exit non-zero
    assert result.returncode == 1
    assert f"SHA-256 {committed}" in text
    assert "| 0 | 13 | 13 | not run | not run | not compared |" in text
    assert "| 0 | 13 | 0 | 1 | 3 | 0 |" in text
    assert "1 bits were read with Q between 20 and 80 % of VDD, undecided" in text
    assert "counts as a failure" in text
    assert "does not count as a failure" not in text


def test_undecided_bit_given_as_written_data_fails():
    log = run_log(0, undecided=(13, 3, 0)).replace("given aaab undecided 0001", "given aaaa undecided 0001")
    _, reads, _ = screen.read_log(log)
    with pytest.raises(screen.ScreenError, match="column 0 was undecided"):
        screen.read_failures(0, reads)


@pytest.mark.parametrize("field", ["given aaag", "undecided 00x1"])
def test_garbled_given_or_undecided_fails(field):
    log = run_log(0, undecided=(13, 3, 0))
    log = log.replace("given aaab", field) if field.startswith("given") else log.replace("undecided 0001", field)
    with pytest.raises(screen.ScreenError, match="given Q"):
        screen.read_log(log)


def test_wrapper_gives_an_undecided_read_as_a_failure(tmp_path):
    # column 0 undecided in row 3 at tap 13, then wrong in row 6 at tap 14: both sides end at 13
    vvp = tmp_path / "unknown_tb.vvp"
    sources = [str(UNKNOWN_BENCH), str(screen.WRAPPER), str(screen.SEQUENCER)]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "unknown_tb"] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    assert "time-out" not in result.stdout
    log = "\n".join(line for line in result.stdout.splitlines() if line.startswith("screen "))
    columns, reads, _ = screen.read_log(log)
    assert columns[0] == (13, 13)
    assert all(columns[c] == (16, 16) for c in range(1, 16))
    assert screen.read_failures(0, reads) == [(13, 3, 0, "unknown"), (14, 6, 0, "fail")]


def test_uncommitted_sequencer_refused_before_the_runs(tmp_path):
    netlist, _ = finished_runs(tmp_path, [])
    changed = tmp_path / "kiskadee_screen.sv"
    changed.write_text(screen.SEQUENCER.read_text() + "// changed\n")
    out = tmp_path / "fresh"
    command = [sys.executable, str(SCRIPT), "--netlist", str(netlist), "--out", str(out), "--sequencer", str(changed),
               "--record", str(tmp_path / "screen-run.md")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not the sequencer committed at HEAD" in result.stderr
    assert not out.exists()
    assert not (tmp_path / "screen-run.md").exists()
