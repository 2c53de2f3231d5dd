#!/usr/bin/env python3
"""Phase margin of the read level's loop over every load the bench swept, and its power-up time.

Usage: loop_loads.py LOAD [LOAD ...], each LOAD as the deck names its file loop_LOAD.txt (0, 50u).
The files are read as loop.py reads its three; every named file must be there.
"""
import sys

from logs import fail, run_inputs
from loop import load_figures, numbers, start_time

TOOL = "loop_loads"


def microamps(load):
    """The load of a file name in uA: 0, or a number with the suffix u."""
    text = load[:-1] if load.endswith("u") else load
    try:
        value = float(text)
    except ValueError:
        fail(TOOL, f"load {load} is not 0 or a number of uA such as 50u")
    if value != 0 and not load.endswith("u"):
        fail(TOOL, f"load {load} has no unit")
    return value


def main(loads):
    if len(loads) < 2:
        fail(TOOL, "name at least two loads")
    if len(set(loads)) != len(loads):
        fail(TOOL, "a load is named twice")
    currents = [microamps(load) for load in loads]
    names = [f"loop_{load}.txt" for load in loads]
    _, texts = run_inputs(TOOL, names + ["start.txt"], supply=False)

    # figures of each load
    results = load_figures(loads, texts, names)

    # worst over the loads
    worst = min(results, key=lambda load: results[load][2])
    print(f"pm_deg = {results[worst][2]:.4g}")
    print(f"pm_load_ua = {currents[loads.index(worst)]:.4g}")
    print(f"ugf_mhz = {max(f_unity for _, f_unity, _ in results.values()) / 1e6:.4g}")
    print(f"dc_gain = {min(dc_gain for dc_gain, _, _ in results.values()):.4g}")

    # power-up
    t_start, final = start_time(numbers(texts[-1], "start.txt", 4))
    print(f"t_start_ns = {t_start * 1e9:.4g}")
    print(f"vrl_final = {final:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
