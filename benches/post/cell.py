#!/usr/bin/env python3
"""Gain-cell read window: the written levels against the read device's threshold on the read level.

Vtn is taken with the read device's source on V_RL. A stored 0 stays off when V0 - V_RL is at
least 0.15 V under Vtn, and a stored 1 reads when V1 - V_RL is at least 0.15 V over it.
"""
from logs import read_measures, run_inputs

GUARD = 0.15
NEEDED = ("v0", "v1", "vrl", "vtn_abs", "supply", "sn_current")


def window(values):
    vtn = values["vtn_abs"] - values["vrl"]
    return {
        "vtn": vtn,
        "window_mv": (values["supply"] - values["v0"]) * 1000,
        "off_margin_mv": ((vtn - GUARD) - (values["v0"] - values["vrl"])) * 1000,
        "on_margin_mv": ((values["v1"] - values["vrl"]) - (vtn + GUARD)) * 1000,
        "ioff_pa": values["sn_current"] * 1e12,
    }


def main():
    _, (log,) = run_inputs("cell", ["run.log"], supply=False)
    for name, value in window(read_measures(log, NEEDED, "cell")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
