#!/usr/bin/env python3
"""Reference tap monotonicity and step error from the taps bench's log."""

import math
import os
import re
import sys
from pathlib import Path

TAPS = 16
IDEAL_STEP = 0.03

FIGURE_LINE = re.compile(r"^\s*(vdd|vref_\d+)\s*=\s*(.*?)\s*$")


class LogError(Exception):
    pass


def parse_number(name, text):
    """Read one printed value, refusing anything but a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{name}: cannot read '{text}' as a number") from None
    if not math.isfinite(value):
        raise LogError(f"{name}: value is {text}")
    return value


def parse_log(text):
    """Return VDD and the sixteen VREF levels printed in a run log."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        value = parse_number(name, raw)
        if name in values and values[name] != value:
            raise LogError(f"{name}: printed twice with different values")
        values[name] = value

    if "vdd" not in values:
        raise LogError("vdd: not in the log")
    missing = [f"vref_{k}" for k in range(TAPS) if f"vref_{k}" not in values]
    if missing:
        raise LogError("not in the log: " + ", ".join(missing))
    extra = sorted(set(values) - {"vdd"} - {f"vref_{k}" for k in range(TAPS)})
    if extra:
        raise LogError("unexpected taps: " + ", ".join(extra))
    if values["vdd"] <= 0:
        raise LogError(f"vdd: {values['vdd']} is not a supply")
    return values["vdd"], [values[f"vref_{k}"] for k in range(TAPS)]


def tap_figures(vdd, levels):
    """Count non-rising steps and find the largest step error in percent of 0.03 VDD."""
    ideal = IDEAL_STEP * vdd
    steps = [upper - lower for lower, upper in zip(levels, levels[1:])]
    reversals = sum(1 for step in steps if step <= 0)
    errors = [abs(step - ideal) / ideal * 100 for step in steps]
    worst = max(range(len(errors)), key=lambda index: errors[index])
    return reversals, errors[worst], worst


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("taps: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(run_dir) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        print(f"taps: cannot read {log}: {error}", file=sys.stderr)
        return 2

    try:
        vdd, levels = parse_log(text)
    except LogError as error:
        print(f"taps: {log}: {error}", file=sys.stderr)
        return 1

    reversals, worst_error, worst_step = tap_figures(vdd, levels)
    print(f"taps: worst step is {worst_step} to {worst_step + 1}", file=sys.stderr)
    print(f"reversals = {reversals}")
    print(f"worst_step_error_pct = {worst_error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
