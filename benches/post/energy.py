#!/usr/bin/env python3
"""Read energy from the supply's charge over one cycle, and the far-end RWL at the strobe with ones and zeros."""
from logs import read_measures, run_inputs

NEEDED = ("q_vdd", "vrl_idle", "rwl_far", "rwl_far0")


def energy(values, vdd):
    # the supply source's current is negative while it delivers charge
    return {
        "energy_pj": -values["q_vdd"] * vdd * 1e12,
        "rwl_rise_mv": (values["rwl_far"] - values["vrl_idle"]) * 1000,
        "rwl_data_mv": abs(values["rwl_far"] - values["rwl_far0"]) * 1000,
    }


def main():
    vdd, (log,) = run_inputs("energy", ["run.log"])
    for name, value in energy(read_measures(log, NEEDED, "energy"), vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
