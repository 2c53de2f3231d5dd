#!/usr/bin/env python3
"""Worst of a family of measures: the largest or smallest value whose name starts with a prefix.

Usage: worst.py PREFIX FIGURE max|min SCALE
"""
import re
import sys

from logs import fail as stop, read_measures, run_inputs


def fail(message):
    stop("worst", message)


def worst(deck_text, log_text, prefix, pick):
    """Return (value, name) of the worst measure; every measure the deck asks for must be in the log."""
    asked = re.findall(rf"^\.?meas\s+\w+\s+({re.escape(prefix)}\w*)\s", deck_text, re.IGNORECASE | re.MULTILINE)
    if not asked:
        fail(f"the deck has no measure named {prefix}*")
    found = read_measures(log_text, asked, "worst")
    chosen = max if pick == "max" else min
    name = chosen((name.lower() for name in asked), key=lambda key: found[key])
    return found[name], name


def main():
    if len(sys.argv) != 5 or sys.argv[3] not in ("max", "min"):
        fail("usage: worst.py PREFIX FIGURE max|min SCALE")
    prefix, figure, pick, scale = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
    _, (deck, log) = run_inputs("worst", ["run.sp", "run.log"], supply=False)
    value, name = worst(deck, log, prefix, pick)
    print(f"{figure} = {value * scale:.6g}")
    print(f"worst measure: {name}")


if __name__ == "__main__":
    main()
