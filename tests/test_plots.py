"""Tests of the datasheet plot script"""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
SPEC = CASES / "spec"
PNGS = ("read_waves.png", "screen_taps.png", "tap_levels.png", "margin_spread.png")


@pytest.fixture
def stub_model(monkeypatch):
    monkeypatch.setenv("PYTHONPATH", str(CASES))
    return "model_stub"


def run_script(spec, out, record=CASES / "screen-run.md", only=None):
    command = [sys.executable, str(ROOT / "scripts" / "plots.py"), str(spec), "--out", str(out),
               "--screen-record", str(record), "--model-module", "model_stub"]
    if only:
        command += ["--only", only]
    env = dict(os.environ, PYTHONPATH=str(CASES))
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    print(f"plots.py on {spec}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def copy_spec(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    return spec


def test_waves_known_levels():
    waves = plots.read_waves(SPEC / "array_rw" / "ss_cold" / "waves.txt")
    assert len(waves["time_s"]) == 21
    assert waves["time_s"][0] == pytest.approx(170e-9)
    assert min(waves["rbl"]) == pytest.approx(1.2)
    assert waves["cref"][5] == pytest.approx(1.6)
    assert waves["q0"][6] == pytest.approx(1.8) and waves["q0"][16] == 0


def test_origin_from_the_run_netlist():
    assert plots.origin(SPEC / "array_rw" / "tt") == "extracted columns"
    assert plots.origin(SPEC / "taps" / "tt") == "schematic"


def test_margins_known_columns():
    margins = plots.read_margins(SPEC / "margin" / "tt_sample_2" / "post.log")
    assert margins["margin_mv"][0] == 650 and margins["margin_mv"][15] == 665
    assert margins["half0_mv"][3] == pytest.approx(650 / 3 + 3, abs=1e-3)


def test_values_and_their_corners():
    values = plots.read_values(SPEC / "values.csv")
    assert plots.corners_of(values, "read_margin") == ["tt", "ss_cold"]
    assert [row["value"] for row in values if row["row"] == "read_margin"] == [700, 650, 400]


def test_taps_known_error():
    vdd, levels = plots.read_taps(SPEC / "taps" / "ss_cold")
    assert vdd == pytest.approx(1.62)
    assert levels[7] - (0.5 + 0.21) * 1.62 == pytest.approx(0.02)


def test_screen_record_points():
    pause, columns = plots.read_screen_record(CASES / "screen-run.md")
    assert pause == pytest.approx(0.512)
    assert columns[2] == (14, 16) and columns[9] == (16, 12) and columns[0] == (16, 16)


@pytest.mark.parametrize("first, second", [((16, 16), (14, 12)), ((14, 12), (16, 16))])
def test_worst_column_either_order(first, second):
    columns = {c: (16, 16) for c in range(16)}
    columns[3], columns[11] = first, second
    columns[7] = (15, 11)
    assert plots.worst(columns) == (14, 12)
    assert plots.worst({c: (16, 16) for c in range(16)}) == (16, 16)


def test_model_curve_from_the_stub(stub_model):
    curve = plots.model_curve(stub_model, SPEC / "model" / "ss_cold" / "model_params.json", (1, 10, 100))
    assert curve == [(16, 16), (16, 4), (14, 4)]


def test_every_plot_made_and_small(tmp_path):
    result = run_script(SPEC, tmp_path)
    assert result.returncode == 0
    for name in PNGS:
        size = (tmp_path / name).stat().st_size
        assert 0 < size < 100_000, f"{name}: {size} bytes"


@pytest.mark.parametrize("broken, change, message, plot", [
    ("array_rw/ss_cold/waves.txt", None, "waves.txt is missing", "waves"),
    ("array_rw/tt/waves.txt", "garble", "not a number", "waves"),
    ("taps/tt/run.log", "drop_last", "vref_15", "taps"),
    ("margin/tt_sample_1/post.log", "garble", "not a number", "margins"),
    ("margin/tt_sample_2/post.log", None, "post.log is missing", "margins"),
    ("model/tt/model_params.json", "garble", "model_params.json", "screen"),
    ("array_rw/tt/cells.spice", None, "cells.spice is missing", "waves"),
])
def test_missing_or_garbled_input_fails(tmp_path, broken, change, message, plot):
    spec = copy_spec(tmp_path)
    path = spec / broken
    lines = path.read_text().splitlines()
    if change is None:
        path.unlink()
    elif change == "garble":
        lines[-1] = lines[-1].replace("0", "O").replace("8", "B")
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(lines[:-1]) + "\n")
    result = run_script(spec, tmp_path / "out", only=plot)
    assert result.returncode != 0
    assert message in result.stderr


def test_values_disagreeing_with_the_run_folders_fails(tmp_path):
    spec = copy_spec(tmp_path)
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("tt sample 2,650.0", "tt sample 2,600.0"))
    result = run_script(spec, tmp_path / "out", only="margins")
    assert result.returncode != 0
    assert "650.0 mV in the run folders, 600.0 mV in values.csv" in result.stderr


def test_garbled_values_and_record_fail(tmp_path):
    spec = copy_spec(tmp_path)
    (spec / "values.csv").write_text("row;where;value\n")
    assert run_script(spec, tmp_path / "out").returncode != 0
    record = tmp_path / "screen-run.md"
    record.write_text((CASES / "screen-run.md").read_text().replace("| 9 | none | 12 |", "| 9 | none | 1x |"))
    result = run_script(SPEC, tmp_path / "out", record=record, only="screen")
    assert result.returncode != 0
    assert "column 9" in result.stderr
