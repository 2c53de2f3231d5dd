#!/usr/bin/env python3
"""Read and write energy by supply group and pin over one cycle each, standby current, and the far-end
RWL at the strobe with ones and zeros.

The deck feeds each group of blocks from its own supply source (Vsupply_GROUP) and integrates every
source's delivered charge on a 1 pF capacitor (charge_NAME, 1 V a picocoulomb). It finds each charge at
both ends of numbered intervals: charge_NAME_K_from and charge_NAME_K_to over a read of ones after a read
of ones (every Q holds), toggle_charge_NAME_K_from and _to over a read of ones after a read of zeros
(every Q rises), write_charge_NAME_K_from and _to over the write cycle, and idle_charge_GROUP_0_from and
_to over an idle window. For a supply the interval is the cycle; for a pin, each stretch of the cycle in
which its driver pulls it up, so a pin's charge is what a CMOS driver at VDD would draw from its own
supply. Each charge times VDD is an energy. The read's energy, energy_pj, is the worse of the two reads,
and its groups and pins (energy_GROUP_pj, energy_pin_NAME_pj) are that read's; both reads are printed
(repeat_energy_pj, toggle_energy_pj). A group missing from the deck, a source without an integrator,
and a pin's or the groups' summed charge that runs backwards fail.
"""
import re

from logs import fail as stop, read_measures, run_inputs

PICOCOULOMB_PER_VOLT = 1e-12
BACKWARDS = -1e-16      # C: a source's charge below this means its integrator is reversed
# the supply groups of kiskadee_core, in the order of its ports
GROUPS = ("column", "sense", "lines", "rows", "level", "ref", "decode", "write")
SUPPLY = re.compile(r"^Vsupply_(\w+)\s", re.IGNORECASE | re.MULTILINE)
PIN = re.compile(r"^Vpin_(\w+)\s", re.IGNORECASE | re.MULTILINE)
INTEGRATOR = re.compile(r"^Bcharge_(\w+)\s", re.IGNORECASE | re.MULTILINE)
FIND = re.compile(r"^\.meas\s+tran\s+(?:(toggle|write|idle)_)?charge_([a-z0-9]+)_(\d+)_(from|to)\s.*\bat=(\S+)",
                  re.IGNORECASE | re.MULTILINE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PHASES = ("read", "toggle", "write", "idle")
NEEDED = ("vrl_idle", "rwl_far", "rwl_far0")


def fail(message):
    stop("energy", message)


def seconds(text):
    """A time as the deck writes it (123.4500n)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text.strip().lower())
    if not match:
        fail(f"unreadable time in the deck: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def sources(deck_text):
    """The deck's supply groups and pins; every group of GROUPS and nothing else feeds the core."""
    supplies = {name.lower() for name in SUPPLY.findall(deck_text)}
    pins = {name.lower() for name in PIN.findall(deck_text)}
    for group in GROUPS:
        if group not in supplies:
            fail(f"the deck has no supply for the group {group}")
    unknown = sorted(supplies - set(GROUPS))
    if unknown:
        fail(f"the deck has a supply of no known group: {unknown[0]}")
    if not pins:
        fail("the deck has no pin sources")
    integrated = {name.lower() for name in INTEGRATOR.findall(deck_text)}
    missing = sorted(name for name in supplies | pins if name not in integrated)
    if missing:
        fail(f"no charge integrator for {missing[0]}")
    return pins


def intervals(deck_text):
    """{phase: {source: [interval numbers]}} and the idle window's length in seconds; every group must
    have an interval in every phase, and only the groups count while idle."""
    pins = sources(deck_text)
    names = pins | set(GROUPS)
    found = {phase: {name: set() for name in names} for phase in PHASES}
    idle_times = {}
    for phase, name, index, end, time in FIND.findall(deck_text):
        phase = phase.lower() or "read"
        name = name.lower()
        if name not in names:
            fail(f"charge measure of an unknown source: {name}")
        found[phase][name].add(int(index))
        if phase == "idle":
            if name not in GROUPS or index != "0":
                fail(f"idle charge measure other than a supply's one window: {name} {index}")
            idle_times.setdefault(end, set()).add(seconds(time))
    for phase in PHASES:
        for group in GROUPS:
            if not found[phase][group]:
                fail(f"no {phase} charge measure for the group {group}")
    if any(len(idle_times.get(end, ())) != 1 for end in ("from", "to")):
        fail("the groups' idle windows differ")
    window = idle_times["to"].pop() - idle_times["from"].pop()
    if window <= 0:
        fail(f"the idle window is {window:.3g} s long")
    spans = {phase: {name: sorted(indices) for name, indices in found[phase].items() if indices or phase != "idle"}
             for phase in PHASES}
    return spans, window


def measure_name(phase, name, index, end):
    prefix = "" if phase == "read" else f"{phase}_"
    return f"{prefix}charge_{name}_{index}_{end}"


def charges(values, spans, phase="read"):
    """Coulombs delivered by each source over its intervals in one phase.

    One group can take charge back from the others over a phase (a write's storage nodes lift the
    bitlines into the precharge), so only the groups' sum and each pin must not run backwards."""
    totals = {}
    for name, indices in spans.items():
        total = sum(values[measure_name(phase, name, index, "to")] - values[measure_name(phase, name, index, "from")]
                    for index in indices)
        totals[name] = total * PICOCOULOMB_PER_VOLT
    checked = {name: charge for name, charge in totals.items() if name not in GROUPS}
    checked["the supply groups together"] = sum(totals[group] for group in GROUPS if group in totals)
    for name, charge in checked.items():
        if charge < BACKWARDS:
            fail(f"{name} delivered {charge:.3g} C in the {phase} phase: its charge runs backwards")
    return totals


def energy(values, spans, window, vdd):
    """Figures in pJ, uA and mV; the read's figures are those of the worse of the two reads."""
    reads = {"repeat": charges(values, spans["read"]), "toggle": charges(values, spans["toggle"], "toggle")}
    totals = {name: sum(charge.values()) * vdd * 1e12 for name, charge in reads.items()}
    worse = "toggle" if totals["toggle"] > totals["repeat"] else "repeat"
    read = reads[worse]
    figures = {f"energy_{group}_pj": read[group] * vdd * 1e12 for group in GROUPS}
    pins = sorted(name for name in read if name not in GROUPS)
    figures.update({f"energy_pin_{name}_pj": read[name] * vdd * 1e12 for name in pins})
    writes = charges(values, spans["write"], "write")
    idle = charges(values, spans["idle"], "idle")
    write_pins = sum(charge for name, charge in writes.items() if name not in GROUPS) * vdd * 1e12
    figures.update({
        "energy_supply_pj": sum(figures[f"energy_{group}_pj"] for group in GROUPS),
        "energy_pins_pj": sum(read[name] for name in pins) * vdd * 1e12,
        "energy_pj": totals[worse],
        "worse_read_toggle": 1 if worse == "toggle" else 0,
        "repeat_energy_pj": totals["repeat"],
        "toggle_energy_pj": totals["toggle"],
        "write_energy_pins_pj": write_pins,
        "write_energy_pj": sum(writes[group] for group in GROUPS) * vdd * 1e12 + write_pins,
        "standby_ua": sum(idle[group] for group in GROUPS) / window * 1e6,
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
