"""Measures read back from an ngspice log."""
import math
import os
import pathlib
import re
import sys

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


def fail(tool, message):
    print(f"{tool}: {message}", file=sys.stderr)
    sys.exit(1)


def read_measures(log_text, names, tool):
    """Return {name: value} in lower case for every name; a missing or unreadable one fails."""
    wanted = {name.lower() for name in names}
    found = {}
    for name, text in LINE.findall(log_text):
        key = name.lower()
        if key not in wanted:
            continue
        try:
            value = float(text)
        except ValueError:
            fail(tool, f"{name} has no number: {text}")
        if not math.isfinite(value):
            fail(tool, f"{name} is {text}")
        found[key] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        fail(tool, f"{len(missing)} measures missing from the log, first {missing[0]}")
    return found


def run_inputs(tool, files, supply=True):
    """Return the run's supply (None if not asked) and the text of each file of $SIGNOFF_DIR."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = None
    if supply:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            fail(tool, "SIGNOFF_VDD is not set to a number")
    texts = []
    for name in files:
        path = folder / name
        if not path.is_file():
            fail(tool, f"{path} is missing")
        texts.append(path.read_text())
    return vdd, texts
