#!/usr/bin/env python3
"""Bit errors of a macro run: every Q sample against the bit its measure name expects."""
import re
import sys

from logs import fail as stop, read_measures, run_inputs

NAME = re.compile(r"^\.meas\s+tran\s+(rd\d+_c\d+_want[01])\s", re.IGNORECASE | re.MULTILINE)
VALID_LOW, VALID_HIGH = 0.2, 0.8


def fail(message):
    stop("bit_errors", message)


def count_errors(deck_text, log_text, vdd):
    """Return (errors, bits): a bit is wrong if Q is on the wrong side or between 20% and 80% of VDD."""
    wanted = [name.lower() for name in NAME.findall(deck_text)]
    if not wanted:
        fail("the deck has no Q measures")
    found = read_measures(log_text, wanted, "bit_errors")
    errors = 0
    for name in wanted:
        want = int(name[-1])
        level = found[name] / vdd
        if VALID_LOW < level < VALID_HIGH or (level >= VALID_HIGH) != bool(want):
            errors += 1
    return errors, len(wanted)


def main():
    vdd, (deck, log) = run_inputs("bit_errors", ["run.sp", "run.log"])
    figure = sys.argv[1] if len(sys.argv) > 1 else "bit_errors"
    errors, bits = count_errors(deck, log, vdd)
    print(f"bits_read = {bits}")
    print(f"{figure} = {errors}")


if __name__ == "__main__":
    main()
