#!/usr/bin/env python3
"""Read energy from every source over one cycle, and the far-end RWL at the strobe with ones and zeros.

The deck integrates each source's delivered charge on a 1 pF capacitor (charge_NAME, 1 V a picocoulomb)
and finds it at both ends of numbered intervals (charge_NAME_K_from, charge_NAME_K_to). For the supply
the interval is the read cycle; for a pin, each stretch of the cycle in which its driver pulls it up,
so a pin's charge is what a CMOS driver at VDD would draw from its own supply. Each charge times VDD is
an energy. A pin source without an integrator fails, as does a charge that runs backwards.
"""
import re

from logs import fail as stop, read_measures, run_inputs

PICOCOULOMB_PER_VOLT = 1e-12
BACKWARDS = -1e-16      # C: a source's charge below this means its integrator is reversed
SOURCE = re.compile(r"^Vpin_(\w+)\s", re.IGNORECASE | re.MULTILINE)
INTEGRATOR = re.compile(r"^Bcharge_(\w+)\s", re.IGNORECASE | re.MULTILINE)
FIND = re.compile(r"^\.meas\s+tran\s+charge_([a-z0-9]+)_(\d+)_(from|to)\s", re.IGNORECASE | re.MULTILINE)
NEEDED = ("vrl_idle", "rwl_far", "rwl_far0")


def fail(message):
    stop("energy", message)


def intervals(deck_text):
    """{source: [interval numbers]} for the supply and every pin source; the supply must have one."""
    pins = {name.lower() for name in SOURCE.findall(deck_text)}
    integrated = {name.lower() for name in INTEGRATOR.findall(deck_text)}
    if not pins:
        fail("the deck has no pin sources")
    missing = sorted(name for name in pins | {"vdd"} if name not in integrated)
    if missing:
        fail(f"no charge integrator for {missing[0]}")
    found = {name: set() for name in pins | {"vdd"}}
    for name, index, _ in FIND.findall(deck_text):
        if name.lower() not in found:
            fail(f"charge measure of an unknown source: {name}")
        found[name.lower()].add(int(index))
    if not found["vdd"]:
        fail("no charge measure for the supply")
    return {name: sorted(indices) for name, indices in found.items()}


def charges(values, spans):
    """Coulombs delivered by each source over its intervals."""
    totals = {}
    for name, indices in spans.items():
        total = sum(values[f"charge_{name}_{index}_to"] - values[f"charge_{name}_{index}_from"] for index in indices)
        totals[name] = total * PICOCOULOMB_PER_VOLT
        if totals[name] < BACKWARDS:
            fail(f"{name} delivered {totals[name]:.3g} C: its charge runs backwards")
    return totals


def energy(values, spans, vdd):
    """Figures in pJ and mV."""
    totals = charges(values, spans)
    pins = sorted(name for name in totals if name != "vdd")
    figures = {f"energy_{name}_pj": totals[name] * vdd * 1e12 for name in pins}
    pin_sum = sum(figures.values())
    supply = totals["vdd"] * vdd * 1e12
    figures.update({
        "energy_vdd_pj": supply,
        "energy_pins_pj": pin_sum,
        "energy_pj": supply + pin_sum,
        "rwl_rise_mv": (values["rwl_far"] - values["vrl_idle"]) * 1000,
        "rwl_data_mv": abs(values["rwl_far"] - values["rwl_far0"]) * 1000,
    })
    return figures


def main():
    vdd, (deck, log) = run_inputs("energy", ["run.sp", "run.log"])
    spans = intervals(deck)
    names = list(NEEDED) + [f"charge_{name}_{index}_{end}" for name, indices in spans.items()
                            for index in indices for end in ("from", "to")]
    for name, value in energy(read_measures(log, names, "energy"), spans, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
