#!/usr/bin/env python3
"""Input capacitance of each pin: the charge its source sends as the pin rises, over the swing.

The deck integrates each pin source's delivered charge on a 1 pF capacitor (charge_NAME, 1 V a
picocoulomb) and finds it at both ends of the pin's rising-edge window (charge_NAME_0_from and _to).
A pin source without its integrator or its window fails.
"""
import re

from logs import fail as stop, read_measures, run_inputs

PICOCOULOMB_PER_VOLT = 1e-12
SOURCE = re.compile(r"^Vpin_(\w+)\s", re.IGNORECASE | re.MULTILINE)
INTEGRATOR = re.compile(r"^Bcharge_(\w+)\s", re.IGNORECASE | re.MULTILINE)
FIND = re.compile(r"^\.meas\s+tran\s+charge_([a-z0-9]+)_(\d+)_(from|to)\s", re.IGNORECASE | re.MULTILINE)


def fail(message):
    stop("pin_caps", message)


def pins(deck_text):
    """Every pin with a source; each must have its integrator and one window."""
    sources = sorted({name.lower() for name in SOURCE.findall(deck_text)})
    integrated = {name.lower() for name in INTEGRATOR.findall(deck_text)}
    windows = {}
    for name, index, _ in FIND.findall(deck_text):
        windows.setdefault(name.lower(), set()).add(int(index))
    if not sources:
        fail("the deck has no pin sources")
    for name in sources:
        if name not in integrated:
            fail(f"no charge integrator for pin {name}")
        if windows.get(name) != {0}:
            fail(f"pin {name} needs one window, numbered 0")
    return sources


def capacitances(values, names, vdd):
    """Capacitance of each pin in fF, and the largest."""
    figures = {}
    for name in names:
        delivered = (values[f"charge_{name}_0_to"] - values[f"charge_{name}_0_from"]) * PICOCOULOMB_PER_VOLT
        if delivered <= 0:
            fail(f"pin {name} drew no charge as it rose: {delivered:.3g} C")
        figures[f"cin_{name}_ff"] = delivered / vdd * 1e15
    figures["cin_max_ff"] = max(figures.values())
    return figures


def main():
    vdd, (deck, log) = run_inputs("pin_caps", ["run.sp", "run.log"])
    names = pins(deck)
    values = read_measures(log, [f"charge_{name}_0_{end}" for name in names for end in ("from", "to")], "pin_caps")
    for name, value in capacitances(values, names, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
