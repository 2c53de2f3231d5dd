#!/usr/bin/env python3
"""Read and write energy from every source over one cycle each, standby current, and the far-end RWL
at the strobe with ones and zeros.

The deck integrates each source's delivered charge on a 1 pF capacitor (charge_NAME, 1 V a picocoulomb)
and finds it at both ends of numbered intervals: charge_NAME_K_from and charge_NAME_K_to over the read
cycle, write_charge_NAME_K_from and _to over the write cycle, and idle_charge_vdd_0_from and _to over
an idle window. For the supply the interval is the cycle; for a pin, each stretch of the cycle in which
its driver pulls it up, so a pin's charge is what a CMOS driver at VDD would draw from its own supply.
Each charge times VDD is an energy; the supply's idle charge over the window's length is the standby
current. A pin source without an integrator fails, as does a charge that runs backwards.
"""
import re

from logs import fail as stop, read_measures, run_inputs

PICOCOULOMB_PER_VOLT = 1e-12
BACKWARDS = -1e-16      # C: a source's charge below this means its integrator is reversed
SOURCE = re.compile(r"^Vpin_(\w+)\s", re.IGNORECASE | re.MULTILINE)
INTEGRATOR = re.compile(r"^Bcharge_(\w+)\s", re.IGNORECASE | re.MULTILINE)
FIND = re.compile(r"^\.meas\s+tran\s+(?:(write|idle)_)?charge_([a-z0-9]+)_(\d+)_(from|to)\s.*\bat=(\S+)",
                  re.IGNORECASE | re.MULTILINE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PHASES = ("read", "write", "idle")
NEEDED = ("vrl_idle", "rwl_far", "rwl_far0")


def fail(message):
    stop("energy", message)


def seconds(text):
    """A time as the deck writes it (123.4500n)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text.strip().lower())
    if not match:
        fail(f"unreadable time in the deck: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def intervals(deck_text):
    """{phase: {source: [interval numbers]}} and the idle window's length in seconds; the supply must
    have an interval in every phase, and only the supply counts while idle."""
    pins = {name.lower() for name in SOURCE.findall(deck_text)}
    integrated = {name.lower() for name in INTEGRATOR.findall(deck_text)}
    if not pins:
        fail("the deck has no pin sources")
    missing = sorted(name for name in pins | {"vdd"} if name not in integrated)
    if missing:
        fail(f"no charge integrator for {missing[0]}")
    found = {phase: {name: set() for name in pins | {"vdd"}} for phase in PHASES}
    idle_times = {}
    for phase, name, index, end, time in FIND.findall(deck_text):
        phase = phase.lower() or "read"
        if name.lower() not in found[phase]:
            fail(f"charge measure of an unknown source: {name}")
        found[phase][name.lower()].add(int(index))
        if phase == "idle":
            if name.lower() != "vdd" or index != "0":
                fail(f"idle charge measure other than the supply's one window: {name} {index}")
            idle_times[end] = seconds(time)
    for phase in PHASES:
        if not found[phase]["vdd"]:
            fail(f"no {phase} charge measure for the supply")
    window = idle_times["to"] - idle_times["from"]
    if window <= 0:
        fail(f"the idle window is {window:.3g} s long")
    spans = {phase: {name: sorted(indices) for name, indices in found[phase].items() if indices or phase != "idle"}
             for phase in PHASES}
    return spans, window


def measure_name(phase, name, index, end):
    prefix = "" if phase == "read" else f"{phase}_"
    return f"{prefix}charge_{name}_{index}_{end}"


def charges(values, spans, phase="read"):
    """Coulombs delivered by each source over its intervals in one phase."""
    totals = {}
    for name, indices in spans.items():
        total = sum(values[measure_name(phase, name, index, "to")] - values[measure_name(phase, name, index, "from")]
                    for index in indices)
        totals[name] = total * PICOCOULOMB_PER_VOLT
        if totals[name] < BACKWARDS:
            fail(f"{name} delivered {totals[name]:.3g} C in the {phase} phase: its charge runs backwards")
    return totals


def energy(values, spans, window, vdd):
    """Figures in pJ, uA and mV."""
    totals = charges(values, spans["read"])
    pins = sorted(name for name in totals if name != "vdd")
    figures = {f"energy_{name}_pj": totals[name] * vdd * 1e12 for name in pins}
    pin_sum = sum(figures.values())
    supply = totals["vdd"] * vdd * 1e12
    writes = charges(values, spans["write"], "write")
    write_pins = sum(charge for name, charge in writes.items() if name != "vdd") * vdd * 1e12
    standby = charges(values, spans["idle"], "idle")["vdd"] / window
    figures.update({
        "energy_vdd_pj": supply,
        "energy_pins_pj": pin_sum,
        "energy_pj": supply + pin_sum,
        "write_energy_pins_pj": write_pins,
        "write_energy_pj": writes["vdd"] * vdd * 1e12 + write_pins,
        "standby_ua": standby * 1e6,
        "rwl_rise_mv": (values["rwl_far"] - values["vrl_idle"]) * 1000,
        "rwl_data_mv": abs(values["rwl_far"] - values["rwl_far0"]) * 1000,
    })
    return figures


def main():
    vdd, (deck, log) = run_inputs("energy", ["run.sp", "run.log"])
    spans, window = intervals(deck)
    names = list(NEEDED) + [measure_name(phase, name, index, end) for phase in PHASES
                            for name, indices in spans[phase].items() for index in indices for end in ("from", "to")]
    for name, value in energy(read_measures(log, names, "energy"), spans, window, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
