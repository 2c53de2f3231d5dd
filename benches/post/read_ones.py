#!/usr/bin/env python3
"""Reads of 1: wrong bits, and the worst cell's CREF - RBL at SAE's edge at the pin."""
import re

from bit_errors import count_errors
from logs import fail as stop, read_measures, run_inputs

LEVEL = re.compile(r"^\.meas\s+tran\s+(rd(\d+)_c(\d+)_rbl)\s", re.IGNORECASE | re.MULTILINE)


def fail(message):
    stop("read_ones", message)


def strobe_levels(deck_text, log_text):
    """{(read, column): (rbl, cref)} and {read: vrl} at each read's strobe, in V."""
    cells = sorted({(int(read), int(column)) for _, read, column in LEVEL.findall(deck_text)})
    if not cells:
        fail("the deck has no bitline measures")
    reads = sorted({read for read, _ in cells})
    names = [f"rd{read}_c{column}_{node}" for read, column in cells for node in ("rbl", "cref")]
    names += [f"rd{read}_vrl" for read in reads]
    found = read_measures(log_text, names, "read_ones")
    levels = {(read, column): (found[f"rd{read}_c{column}_rbl"], found[f"rd{read}_c{column}_cref"])
              for read, column in cells}
    return levels, {read: found[f"rd{read}_vrl"] for read in reads}


def worst_window(levels):
    """(CREF - RBL, read, column) of the cell whose 1 lies least below its reference."""
    return min((cref - rbl, read, column) for (read, column), (rbl, cref) in levels.items())


def main():
    vdd, (deck, log) = run_inputs("read_ones", ["run.sp", "run.log"])
    errors, bits = count_errors(deck, log, vdd)
    levels, vrl = strobe_levels(deck, log)
    window, read, column = worst_window(levels)
    print(f"bits_read = {bits}")
    print(f"bit_errors = {errors}")
    print(f"one_window_mv = {window * 1000:.6g}")
    print(f"one_window_read = {read}")
    print(f"one_window_column = {column}")
    print(f"vrl_strobe_max_v = {max(vrl.values()):.6g}")


if __name__ == "__main__":
    main()
