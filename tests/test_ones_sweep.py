"""Tests of the read_ones sweep table."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ones_sweep.py"


def make_run(folder, name, errors, window, vrl):
    run = folder / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"bits_read = 256\nbit_errors = {errors}\none_window_mv = {window}\n"
                                  f"one_window_read = 3\none_window_column = 5\nvrl_strobe_max_v = {vrl}\n")


def sweep(tmp_path):
    out = tmp_path / "table.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "runs"), str(out), "a test"],
                            capture_output=True, text=True)
    return result, out.read_text() if out.exists() else ""


def row(text, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {corner} |"))


def test_worst_sample_either_order(tmp_path):
    runs = tmp_path / "runs"
    # ss_cold: the worst window in the later sample, sf_cold in the earlier; the nominal run is left out
    make_run(runs, "ss_cold", 0, 500.0, 0.60)
    make_run(runs, "ss_cold_sample_1", 0, 120.5, 0.62)
    make_run(runs, "ss_cold_sample_2", 2, -40.25, 0.66)
    make_run(runs, "sf_cold_sample_1", 1, -10.0, 0.70)
    make_run(runs, "sf_cold_sample_2", 0, 80.0, 0.71)
    result, text = sweep(tmp_path)
    assert result.returncode == 0, result.stderr
    assert row(text, "ss_cold") == "| ss_cold | 2 | 1 (2) | 2 | -40.2 mV (sample 2) | 0.6600 V (sample 2) |"
    assert row(text, "sf_cold") == "| sf_cold | 2 | 1 (1) | 1 | -10.0 mV (sample 1) | 0.7100 V (sample 2) |"
    assert "Made by a test." in text


def test_missing_post_fails(tmp_path):
    (tmp_path / "runs" / "ss_cold_sample_1").mkdir(parents=True)
    assert sweep(tmp_path)[0].returncode != 0


def test_garbled_figure_fails(tmp_path):
    make_run(tmp_path / "runs", "ss_cold_sample_1", 0, "nan-ish", 0.6)
    assert sweep(tmp_path)[0].returncode != 0


def test_nan_figure_fails(tmp_path):
    make_run(tmp_path / "runs", "ss_cold_sample_1", 0, "nan", 0.6)
    assert sweep(tmp_path)[0].returncode != 0


def test_no_samples_fails(tmp_path):
    make_run(tmp_path / "runs", "ss_cold", 0, 100.0, 0.6)
    assert sweep(tmp_path)[0].returncode != 0
