"""Tests of the crossings table: verdicts, worst of repeated runs, and inputs that must fail."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings_table.py"
CASES = ROOT / "tests" / "cases" / "crossings"


def run(tmp_path, *folders, config="config.toml"):
    output = tmp_path / "crossings.md"
    print(f"running crossings_table.py on {', '.join(folders)}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / config), str(output), "test run",
                             *(str(CASES / folder) for folder in folders)], capture_output=True, text=True)
    return result, output


def line(text, row, corner):
    """The table line of a bench figure at a crossing."""
    found = [entry for entry in text.splitlines() if f"| {corner} | {row} |" in entry]
    assert len(found) == 1, f"{len(found)} lines for {row} at {corner}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def worst_line(text, row):
    """The summary line of a row."""
    found = [entry for entry in text.splitlines() if entry.startswith(f"| {row} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_known_verdicts(tmp_path):
    result, output = run(tmp_path, "known")
    assert result.returncode == 1, result.stderr
    text = output.read_text()
    expected = {
        ("window_mv", "hot_low"): ("300 mV", "pass"),
        ("window_mv", "cold_high"): ("299.9 mV", "fail"),
        ("wwl_edge_ns", "hot_low"): ("0.12 ns", "pass"),
        ("wwl_edge_ns", "cold_high"): ("0.51 ns", "fail"),
        ("r_total_kohm", "hot_low"): ("149 kOhm", "fail"),
        ("r_total_kohm", "cold_high"): ("301 kOhm", "fail"),
        ("errors", "hot_low"): ("0", "pass"),
        ("errors", "cold_high"): ("1", "fail"),
    }
    for (figure, corner), (value, verdict) in expected.items():
        cells = line(text, figure, corner)
        assert cells[4] == value and cells[6] == verdict, cells
    assert "at least 300 mV (project row cell_window)" in line(text, "window_mv", "hot_low")[5]
    assert line(text, "r_total_kohm", "hot_low")[5].startswith("150 to 300 kOhm")
    assert line(text, "window_mv", "hot_low")[0] == "gc2t"
    assert line(text, "wwl_edge_ns", "hot_low")[0] == "wwl_driver"
    assert line(text, "wwl_edge_ns", "hot_low")[7] == \
        f"schematic, `{CASES / 'known'}/spec/blk_wwl_driver/hot_low`"
    assert "3 of 8 entries pass; 5 fail." in text
    assert worst_line(text, "cell_window")[2:4] == ["299.9 mV", "cold_high"]
    assert worst_line(text, "wwl_edge")[2:4] == ["0.51 ns", "cold_high"]


def test_all_pass_exits_zero(tmp_path):
    result, output = run(tmp_path, "all_pass")
    assert result.returncode == 0, result.stderr
    assert "8 of 8 entries pass; 0 fail." in output.read_text()


@pytest.mark.parametrize("folder", ["worst_first", "worst_last"])
def test_worst_of_repeated_runs_in_either_order(tmp_path, folder):
    result, output = run(tmp_path, folder)
    text = output.read_text()
    assert line(text, "window_mv", "hot_low")[4] == "310 mV"
    assert line(text, "wwl_edge_ns", "hot_low")[4] == "0.45 ns"
    assert line(text, "r_total_kohm", "hot_low")[4] == "160 kOhm"


def test_worst_across_two_run_folders_in_either_order(tmp_path):
    _, first = run(tmp_path, "all_pass", "known")
    first_text = first.read_text()
    _, second = run(tmp_path, "known", "all_pass")
    assert line(first_text, "window_mv", "cold_high")[4] == "299.9 mV"
    assert line(second.read_text(), "window_mv", "cold_high")[4] == "299.9 mV"
    assert line(first_text, "r_total_kohm", "hot_low")[4] == "149 kOhm"


def test_missing_figure_is_a_failure_in_the_table(tmp_path):
    result, output = run(tmp_path, "worst_first")
    assert result.returncode == 1
    cells = line(output.read_text(), "window_mv", "cold_high")
    assert cells[4] == "none" and cells[6] == "fail: no figure"
    assert "no figure at cold_high" in worst_line(output.read_text(), "cell_window")[5]


def test_netlist_of_each_figure_is_named(tmp_path):
    result, output = run(tmp_path, "extracted")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    extracted = "extracted column (c parasitics), any other block schematic"
    assert line(text, "window_mv", "hot_low")[7] == f"{extracted}, `{CASES / 'extracted'}/spec/cell/hot_low`"
    assert line(text, "window_mv", "cold_high")[7] == f"schematic, `{CASES / 'extracted'}/spec/cell/cold_high`"
    # signoff says schematic for a run that mixes the extracted column with schematic blocks
    assert line(text, "wwl_edge_ns", "hot_low")[7].startswith(f"{extracted}, ")
    assert line(text, "wwl_edge_ns", "cold_high")[7].startswith("schematic, ")
    assert "Run: test run." in text


@pytest.mark.parametrize("folder", ["garbled_value", "garbled_short", "garbled_header", "not_finite",
                                    "unknown_row", "no_such_run", "configured_no_cells", "netlist_unknown",
                                    "extracted_undrawn"])
def test_garbled_or_missing_run_fails_without_a_table(tmp_path, folder):
    result, output = run(tmp_path, folder)
    assert result.returncode == 1
    assert not output.exists()
    assert result.stderr.startswith("crossings: ")


@pytest.mark.parametrize("folder, reason", [("configured_no_cells", "cells.spice is missing"),
                                            ("netlist_unknown", "netlist kind 'drawn'"),
                                            ("extracted_undrawn", "draws no sense_amp")])
def test_netlist_that_cannot_be_named_says_why(tmp_path, folder, reason):
    result, _ = run(tmp_path, folder)
    assert result.returncode == 1
    assert reason in result.stderr


def test_row_without_its_limit_source_fails(tmp_path):
    result, output = run(tmp_path, "all_pass", config="no_source.toml")
    assert result.returncode == 1
    assert not output.exists()
    assert "wwl_edge" in result.stderr


def test_missing_configuration_fails(tmp_path):
    result, output = run(tmp_path, "all_pass", config="no_such.toml")
    assert result.returncode == 1
    assert not output.exists()
