#!/usr/bin/env python3
"""Retention bench: staggered writes, write bitlines held opposite, one read of every row.

Row r is written at its own time and read at the end, so one run tries sixteen pauses. A coarse
ladder finds the failing pair of pauses, and a fine ladder of ratio FINE_RATIO splits it.
"""
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "post"))
from logs import read_measures  # noqa: E402
from stimulus import COLUMNS, ROWS, Sequence, at, macro_instance, q_loads, read_timing  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATTERN = 0x5555
OPPOSITE = PATTERN ^ ((1 << COLUMNS) - 1)
COARSE_FIRST, COARSE_LAST = 1e-6, 5e-3
FINE_RATIO = 1.05
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
VALID_LOW, VALID_HIGH = 0.2, 0.8


def say(text):
    print(f"retention: {text}", flush=True)


def fail(text):
    print(f"retention: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def ladder(first, ratio):
    return [first * ratio ** row for row in range(ROWS)]


def schedule(timing, pauses):
    """Sequence with row r written pauses[r] before its read; reads run in row order at the end."""
    cycle = timing["t_cycle"]
    read_offset = 0.5e-9 + timing["t_pre_re"]
    write_to_pause = timing["t_su"] + timing["t_we"]
    first_read = cycle + max(pauses) + 3 * cycle
    order = sorted(range(ROWS), key=lambda row: -pauses[row])
    sequence = Sequence(timing)
    sequence.set_bus("D", COLUMNS, 0.0, OPPOSITE)
    for row in order:
        start = first_read + row * cycle + read_offset - pauses[row] - write_to_pause
        if start < sequence.now:
            fail(f"pause ladder too dense: row {row} would start at {start:.3e} s, before {sequence.now:.3e} s")
        sequence.now = start
        sequence.write(row, PATTERN)
        sequence.set_data(OPPOSITE)
    sequence.now = first_read
    for row in range(ROWS):
        sequence.read(row, PATTERN)
    return sequence


def deck(sequence, pauses):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    lines = ["* retention ladder", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'benches' / 'timing.spice'}"]
    lines += [f".include {ROOT / 'cells' / name}.spice" for name in ("array", "kiskadee")]
    lines += ["vdd vdd 0 {vdd}"] + sequence.sources() + [macro_instance()] + q_loads()
    # leakage moves a storage node over hundreds of microseconds; the edges set their own steps
    step = 20e-6
    lines += [".options klu",
              ".save " + " ".join(f"v(q{c})" for c in range(COLUMNS)),
              f".tran 50p {at(sequence.now)} 0 {step:.3e}"]
    for read in sequence.reads:
        for column in range(COLUMNS):
            lines.append(f".meas tran row{read['row']}_c{column} find v(q{column}) at={at(read['sample'])}")
    return "\n".join(lines + [".end"]) + "\n"


def row_results(log_text, vdd):
    """Return the rows whose sixteen bits all read back as written."""
    names = [f"row{row}_c{column}" for row in range(ROWS) for column in range(COLUMNS)]
    values = read_measures(log_text, names, "retention")
    passed = []
    for row in range(ROWS):
        good = True
        for column in range(COLUMNS):
            level = values[f"row{row}_c{column}"] / vdd
            want = (PATTERN >> column) & 1
            if VALID_LOW < level < VALID_HIGH or (level >= VALID_HIGH) != bool(want):
                good = False
        passed.append(good)
    return passed


def boundary(pauses, passed):
    """Longest pause that passes below the shortest one that fails; None where the ladder holds no edge."""
    failing = [pause for pause, good in zip(pauses, passed) if not good]
    if not failing:
        return None, None
    first_fail = min(failing)
    passing = [pause for pause, good in zip(pauses, passed) if good and pause < first_fail]
    return (max(passing) if passing else None), first_fail


def simulate(name, timing, pauses, vdd):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck(schedule(timing, pauses), pauses))
    say(f"{name}: pauses {pauses[0] * 1e6:.3g} to {pauses[-1] * 1e6:.4g} us")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{name}: ngspice exited {result.returncode}; see {name}.log")
    passed = row_results(result.stdout, vdd)
    for pause, good in zip(pauses, passed):
        say(f"{name}: pause {pause * 1e6:10.4f} us {'pass' if good else 'FAIL'}")
    return passed


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")
    timing = read_timing()

    coarse_ratio = (COARSE_LAST / COARSE_FIRST) ** (1 / (ROWS - 1))
    pauses = ladder(COARSE_FIRST, coarse_ratio)
    passing, failing = boundary(pauses, simulate("coarse", timing, pauses, vdd))
    if failing is None:
        fail(f"no row failed: retention lies beyond the ladder's longest pause, {pauses[-1] * 1e6:.4g} us")
    if passing is None:
        fail(f"the shortest pause failed: retention lies below the ladder, {pauses[0] * 1e6:.4g} us")

    fine = ladder(passing / FINE_RATIO, FINE_RATIO)
    if fine[-1] < failing:
        fail("the fine ladder does not reach the coarse failure")
    passing, failing = boundary(fine, simulate("fine", timing, fine, vdd))
    if failing is None or passing is None:
        fail("the fine ladder holds no edge between a passing and a failing pause")
    print(f"first_failing_pause_us = {failing * 1e6:.6g}")
    print(f"ladder_ratio = {FINE_RATIO}")
    print(f"retention_us = {passing * 1e6:.6g}")


if __name__ == "__main__":
    main()
