#!/usr/bin/env python3
"""Read margin of one sample: bitline levels at the strobe and the sense offset found in situ.

The offset vx is RBL - CREF at which the sense amplifier's decision turns, so a read gives 1
when RBL - CREF < vx.
"""
import re

from logs import fail as stop, read_measures, run_inputs

SEARCH_LIMIT = 0.15
STEPS = 9
NEEDED = ("rbl0", "rbl1", "cref0", "cref1", "q_zero", "q_one", "offset_v")


def fail(message):
    stop("margin", message)


def read_values(log_text):
    values = read_measures(log_text, NEEDED, "margin")
    steps = len(re.findall(r"^offset_step:", log_text, re.MULTILINE))
    if steps != STEPS:
        fail(f"the offset search took {steps} steps, not {STEPS}")
    return values


def margins(values, vdd):
    offset = values["offset_v"]
    if abs(offset) > SEARCH_LIMIT - 2 * SEARCH_LIMIT / 2 ** STEPS:
        fail(f"offset {offset * 1000:.1f} mV lies at the edge of the search range")
    return {
        "rbl0_v": values["rbl0"],
        "rbl1_v": values["rbl1"],
        "vref_v": values["cref0"],
        "offset_mv": offset * 1000,
        "half0_mv": (values["rbl0"] - values["cref0"] - offset) * 1000,
        "half1_mv": (values["cref1"] - values["rbl1"] + offset) * 1000,
        "margin_mv": (values["rbl0"] - values["rbl1"] - abs(offset)) * 1000,
        "read_errors": int(values["q_zero"] > vdd / 2) + int(values["q_one"] < vdd / 2),
    }


def main():
    vdd, (log,) = run_inputs("margin", ["run.log"])
    for name, value in margins(read_values(log), vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
