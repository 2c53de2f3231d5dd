#!/usr/bin/env python3
"""Worst of a family of measures: the largest or smallest value whose name starts with a prefix.

Usage: worst.py PREFIX FIGURE max|min SCALE
"""
import os
import pathlib
import re
import sys


def fail(message):
    print(f"worst: {message}", file=sys.stderr)
    sys.exit(1)


def worst(deck_text, log_text, prefix, pick):
    """Return (value, name) of the worst measure; every measure the deck asks for must be in the log."""
    asked = re.findall(rf"^\.?meas\s+\w+\s+({re.escape(prefix)}\w*)\s", deck_text, re.IGNORECASE | re.MULTILINE)
    if not asked:
        fail(f"the deck has no measure named {prefix}*")
    found = {}
    for name, text in re.findall(rf"^\s*({re.escape(prefix)}\w*)\s*=\s*(\S+)", log_text,
                                 re.IGNORECASE | re.MULTILINE):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            fail(f"{name} has no number: {text}")
    missing = [name for name in asked if name.lower() not in found]
    if missing:
        fail(f"{len(missing)} measures missing from the log, first {missing[0]}")
    chosen = max if pick == "max" else min
    name = chosen((name.lower() for name in asked), key=lambda key: found[key])
    return found[name], name


def main():
    if len(sys.argv) != 5 or sys.argv[3] not in ("max", "min"):
        fail("usage: worst.py PREFIX FIGURE max|min SCALE")
    prefix, figure, pick, scale = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            fail(f"{path} is missing")
    value, name = worst(deck.read_text(), log.read_text(), prefix, pick)
    print(f"{figure} = {value * scale:.6g}")
    print(f"worst measure: {name}")


if __name__ == "__main__":
    main()
