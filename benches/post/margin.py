#!/usr/bin/env python3
"""Read margin of one sample: bitline levels at the strobe and the sense offset found in situ.

The offset vx is RBL - CREF at which the sense amplifier's decision turns, so a read gives 1
when RBL - CREF < vx.
"""
import os
import pathlib
import re
import sys

SEARCH_LIMIT = 0.15
STEPS = 9
NEEDED = ("rbl0", "rbl1", "cref0", "cref1", "q_zero", "q_one", "offset_v")


def fail(message):
    print(f"margin: {message}", file=sys.stderr)
    sys.exit(1)


def read_values(log_text):
    values = {}
    for name, text in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", log_text, re.MULTILINE):
        if name.lower() in NEEDED:
            try:
                values[name.lower()] = float(text)
            except ValueError:
                fail(f"{name} has no number: {text}")
    missing = [name for name in NEEDED if name not in values]
    if missing:
        fail(f"missing from the log: {', '.join(missing)}")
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
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")
    log = folder / "run.log"
    if not log.is_file():
        fail(f"{log} is missing")
    for name, value in margins(read_values(log.read_text()), vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
