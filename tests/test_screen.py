"""Tests of the transistor run's harness"""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "screen"))
import screen  # noqa: E402

CASES = ROOT / "tests" / "cases" / "screen"


def read_case(name):
    print(f"reading {name}")
    return screen.read_log((CASES / name).read_text())


def verilog_ports(path, module):
    """Port names of a module in declaration order, each vector expanded most significant bit first."""
    text = path.read_text()
    header = re.search(rf"module {module}\b(?:\s*#\(.*?\))?\s*\((.*?)\);", text, re.DOTALL).group(1)
    header = re.sub(r"//[^\n]*", "", header)
    ports = []
    width = 1
    for item in header.split(","):
        words = item.split()
        vector = re.search(r"\[(\d+):0\]", item)
        if words and words[0] in ("input", "output"):
            width = int(vector.group(1)) + 1 if vector else 1
        name = words[-1]
        ports += [name] if width == 1 else [f"{name}{bit}" for bit in reversed(range(width))]
    return ports


def test_known_codes_and_reads():
    columns, reads, done = read_case("pass_a.log")
    assert columns[1] == (14, 12)
    assert columns[15] == (13, 13)
    assert columns[0] == (16, 16)
    assert done == pytest.approx(5.123e-6)
    assert len(reads) == 3
    assert reads[1]["row"] == 1 and reads[1]["tap"] == 13


def test_read_failures_name_the_bit():
    _, reads, _ = read_case("pass_a.log")
    found = screen.read_failures(0, reads)
    # row 1 of the checkerboard is 0xAAAA: Q = 0xAAAB fails in column 0 only; 5x55 leaves columns 8 to 11 unknown
    assert (13, 1, 0, "fail") in found
    assert [item for item in found if item[3] == "fail"] == [(13, 1, 0, "fail")]
    assert sorted(item[2] for item in found if item[3] == "unknown") == [8, 9, 10, 11]
    # the inverse pattern turns every other bit of those reads into a failure
    assert len([item for item in screen.read_failures(2, reads) if item[3] == "fail"]) == 16 + 15 + 12


@pytest.mark.parametrize("order", [("pass_a.log", "pass_b.log"), ("pass_b.log", "pass_a.log")])
def test_passes_combine_to_the_worst_tap_either_order(order):
    combined = screen.combine([read_case(name)[0] for name in order])
    assert combined[1] == (14, 12)
    assert combined[2] == (13, 13)
    assert combined[3] == (14, 12)
    assert combined[4] == (16, 12)
    assert combined[5] == (13, 16)
    assert combined[15] == (13, 13)
    assert combined[0] == (16, 16)


def test_stop_report_inside_a_line_is_taken_out():
    # ngspice wrote its report of the stop at done into the middle of the last column's line
    assert read_case("stop_inside_line.log")[0] == read_case("pass_b.log")[0]


@pytest.mark.parametrize("name, message", [
    ("no_done.log", "never finished"),
    ("garbled_code.log", "column 7 fail_above"),
    ("missing_column.log", "column 9"),
    ("out_of_range.log", "17 is out of range"),
    ("unreadable_line.log", "unreadable line"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(screen.ScreenError, match=message):
        read_case(name)


def test_tap_order_outward_from_k_pin():
    assert screen.tap_order(0, 15, 13) == [13, 14, 12, 15, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
    assert screen.tap_order(12, 15, 13) == [13, 14, 12, 15]
    assert screen.tap_order(2, 4, 13) == [4, 3, 2]


def test_deck_wires_the_wrapper_ports_in_order(tmp_path):
    ports = verilog_ports(screen.WRAPPER, "screen_top")
    deck = screen.deck(tmp_path, tmp_path / "screen.vvp", 1e-6)
    inputs, outputs = re.search(r"^asequencer \[(.*?)\] \[(.*?)\] sequencer$", deck, re.MULTILINE).groups()
    wired = [node.removesuffix("_logic") for node in inputs.split() + outputs.split()]
    assert wired == [port.lower().replace("clk", "clock") for port in ports]
    assert wired[1:3] == ["q15", "q14"]


def test_deck_instance_follows_the_macro_pins(tmp_path):
    pins = re.search(r"^\.subckt kiskadee (.*)$", (ROOT / "cells" / "kiskadee.spice").read_text(),
                     re.MULTILINE).group(1).split()
    deck = screen.deck(tmp_path, tmp_path / "screen.vvp", 1e-6)
    instance = re.search(r"^Xdut (.*) kiskadee$", deck, re.MULTILINE).group(1).split()
    assert instance == ["vdd", "0"] + [pin.lower() for pin in pins[2:]]
    # every output bridge drives its own pin's source resistor
    bridged = re.search(r"^apins \[(.*?)\] \[(.*?)\] pin_bridge$", deck, re.MULTILINE).groups()
    for logic, drive in zip(*(group.split() for group in bridged)):
        assert drive == "drive_" + logic.removesuffix("_logic")
        assert re.search(rf"^Rpin_\w+ {drive} {logic.removesuffix('_logic')} {{r_pin}}$", deck, re.MULTILINE)


def test_model_output_read_and_refused():
    lines = [f"column {c} above {16 if c % 2 else 14} below {c % 13}" for c in range(16)]
    found = screen.parse_model_output("\n".join(lines))
    assert found[0] == (14, 0) and found[1] == (16, 1) and found[14] == (14, 1)
    with pytest.raises(screen.ScreenError, match="no column 15"):
        screen.parse_model_output("\n".join(lines[:-1]))
    with pytest.raises(screen.ScreenError, match="not a tap code"):
        screen.parse_model_output("\n".join(lines).replace("column 3 above 16 below 3", "column 3 above 16 below nan"))
    with pytest.raises(screen.ScreenError, match="unreadable model line"):
        screen.parse_model_output("\n".join(lines + ["column 16 failed"]))


def test_tap_windows_read_and_refused():
    assert screen.parse_window("12-15", [0, 1, 2, 3]) == (12, 15, [0, 1, 2, 3])
    assert screen.parse_window("0-4:2,0", [0, 1, 2, 3]) == (0, 4, [0, 2])
    for text in ("4-0", "12-16", "12to15", "0-4:5", "0-4:"):
        with pytest.raises(screen.ScreenError):
            screen.parse_window(text, [0])


def test_record_reads_back_in_the_plot_script(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import plots
    combined = {c: (16, 16) for c in range(16)}
    combined[4], combined[11] = (14, 3), (13, 13)
    model = dict(combined)
    model[4] = (15, 2)
    path = tmp_path / "screen-run.md"
    facts = [("pause", "128 clocks, 0.512 us"), ("CPU time", "1 s")]
    screen.record(path, facts, combined, model, "model", [(0, 13, 1, 11, "fail")], 0)
    text = path.read_text()
    print(text)
    assert "Column 4: the transistors give 14 and 3, the model 15 and 2." in text
    assert "| 0 | 13 | 1 | 0 | 1 | 11 |" in text
    assert plots.read_screen_record(path) == (pytest.approx(0.512), combined)


def test_spans_of_rows():
    assert screen.spans({0, 1, 2, 3, 6, 9, 10, 11, 12, 13, 14, 15}) == "0 to 3, 6, 9 to 15"
    assert screen.spans({5}) == "5"
