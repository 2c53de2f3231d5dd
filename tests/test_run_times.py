"""Tests of the bench run-time table."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import run_times  # noqa: E402


def write_run(folder, bench, run, *seconds):
    path = folder / bench / run
    path.mkdir(parents=True)
    text = "".join(f"Total elapsed time (seconds) = {value} \n" for value in seconds)
    (path / "run.log").write_text("No. of Data Rows : 10\n" + text)


def test_sums_runs_and_logs(tmp_path):
    write_run(tmp_path, "margin", "tt_sample_1", 40.0)
    write_run(tmp_path, "margin", "tt_sample_2", 50.0)
    write_run(tmp_path, "retention", "ff_hot", 300.0, 120.0)
    assert run_times.bench_times(tmp_path) == {"margin": (2, 90.0), "retention": (1, 420.0)}


def test_table_puts_longest_first(tmp_path):
    write_run(tmp_path, "cell", "tt", 2.0)
    write_run(tmp_path, "array_rw", "tt", 200.0)
    lines = run_times.table(run_times.bench_times(tmp_path)).splitlines()
    assert lines[2].startswith("| array_rw | 1 | 200 |")
    assert lines[3].startswith("| cell | 1 | 2 |")
    assert lines[-1] == "| all | 2 | 202 | |"


def test_run_without_time_fails(tmp_path):
    write_run(tmp_path, "cell", "tt", 2.0)
    (tmp_path / "cell" / "ss_cold").mkdir()
    with pytest.raises(SystemExit):
        run_times.bench_times(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_times.bench_times(tmp_path)


def test_reads_a_command_wall_time(tmp_path):
    write_run(tmp_path, "model", "tt", 30.0, 10.0)
    path = tmp_path / "logic_flow" / "tt"
    path.mkdir(parents=True)
    (path / "command.log").write_text("violations = 0\nCommand wall time (seconds) = 230\n")
    assert run_times.bench_times(tmp_path) == {"model": (1, 40.0), "logic_flow": (1, 230.0)}
