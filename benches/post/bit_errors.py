#!/usr/bin/env python3
"""Bit errors of a macro run: every Q sample against the bit its measure name expects."""
import os
import pathlib
import re
import sys

NAME = re.compile(r"^\.meas\s+tran\s+(rd\d+_c\d+_want[01])\s", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*(rd\d+_c\d+_want[01])\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
VALID_LOW, VALID_HIGH = 0.2, 0.8


def fail(message):
    print(f"bit_errors: {message}", file=sys.stderr)
    sys.exit(1)


def count_errors(deck_text, log_text, vdd):
    """Return (errors, bits): a bit is wrong if Q is on the wrong side or between 20% and 80% of VDD."""
    wanted = [name.lower() for name in NAME.findall(deck_text)]
    if not wanted:
        fail("the deck has no Q measures")
    found = {}
    for name, text in VALUE.findall(log_text):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            fail(f"{name} has no number: {text}")
    missing = [name for name in wanted if name not in found]
    if missing:
        fail(f"{len(missing)} Q measures missing from the log, first {missing[0]}")
    errors = 0
    for name in wanted:
        want = int(name[-1])
        level = found[name] / vdd
        if VALID_LOW < level < VALID_HIGH or (level >= VALID_HIGH) != bool(want):
            errors += 1
    return errors, len(wanted)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            fail(f"{path} is missing")
    figure = sys.argv[1] if len(sys.argv) > 1 else "bit_errors"
    errors, bits = count_errors(deck.read_text(), log.read_text(), vdd)
    print(f"bits_read = {bits}")
    print(f"{figure} = {errors}")


if __name__ == "__main__":
    main()
