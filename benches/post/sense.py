#!/usr/bin/env python3
"""Sense amplifier figures: strobe to Q, differential kick and the decision threshold.

The threshold vx is RBL - CREF at which the decision turns, so a read gives 1 when RBL - CREF < vx.
The deck searches it by bisection twice, after a 0 and after a 1, and prints every step.
"""
import re

from logs import fail as stop, read_measures, run_inputs

SEARCH_LIMIT = 0.16
STEPS = 9
NEEDED = ("vsup", "t_sae_one", "t_q_one", "t_sae_zero", "t_q_zero",
          "rbl_one_before", "cref_one_before", "rbl_one_after", "cref_one_after",
          "rbl_zero_before", "cref_zero_before", "rbl_zero_after", "cref_zero_after")
STEP = re.compile(r"^offset_step: previous = (\S+) vd = (\S+) q = (\S+)\s*$", re.MULTILINE)


def fail(message):
    stop("sense", message)


def number(text):
    try:
        return float(text)
    except ValueError:
        fail(f"search step holds no number: {text}")


def threshold(steps, supply):
    """Replay one bisection and return its threshold; a step off the bisection or an unbracketed search fails."""
    if len(steps) != STEPS:
        fail(f"a search took {len(steps)} steps, not {STEPS}")
    low, high = -SEARCH_LIMIT, SEARCH_LIMIT
    for vd, q in steps:
        middle = (low + high) / 2
        if abs(vd - middle) > 1e-6:
            fail(f"search step at {vd * 1000:.3f} mV, where the bisection stands at {middle * 1000:.3f} mV")
        if q > supply / 2:
            low = middle
        else:
            high = middle
    if low <= -SEARCH_LIMIT or high >= SEARCH_LIMIT:
        fail(f"search not bracketed: it ends at [{low * 1000:.2f}, {high * 1000:.2f}] mV")
    return (low + high) / 2


def searches(log_text, supply):
    """Return {previous data: threshold} for the search after a 0 (previous > 0) and after a 1."""
    grouped = {}
    for previous, vd, q in STEP.findall(log_text):
        grouped.setdefault(number(previous), []).append((number(vd), number(q)))
    after_zero = [key for key in grouped if key > 0]
    after_one = [key for key in grouped if key < 0]
    if len(after_zero) != 1 or len(after_one) != 1 or len(grouped) != 2:
        fail(f"expected one search after a 0 and one after a 1, found {sorted(grouped)}")
    return threshold(grouped[after_zero[0]], supply), threshold(grouped[after_one[0]], supply)


def figures(values, after_zero, after_one):
    kick_one = (values["rbl_one_after"] - values["cref_one_after"]) - (values["rbl_one_before"] - values["cref_one_before"])
    kick_zero = (values["rbl_zero_after"] - values["cref_zero_after"]) - (values["rbl_zero_before"] - values["cref_zero_before"])
    t_one = values["t_q_one"] - values["t_sae_one"]
    t_zero = values["t_q_zero"] - values["t_sae_zero"]
    if t_one <= 0 or t_zero <= 0:
        fail(f"Q moved before its strobe ({t_one * 1e9:.3f} and {t_zero * 1e9:.3f} ns)")
    worse = after_zero if abs(after_zero) >= abs(after_one) else after_one
    return {
        "t_sa_one_ns": t_one * 1e9,
        "t_sa_zero_ns": t_zero * 1e9,
        "t_sa_ns": max(t_one, t_zero) * 1e9,
        "kick_one_mv": kick_one * 1000,
        "kick_zero_mv": kick_zero * 1000,
        "kick_mv": max(abs(kick_one), abs(kick_zero)) * 1000,
        "kick_common_mv": (values["cref_one_after"] - values["cref_one_before"]) * 1000,
        "offset_after_zero_mv": after_zero * 1000,
        "offset_after_one_mv": after_one * 1000,
        "offset_mv": worse * 1000,
        "offset_abs_mv": abs(worse) * 1000,
        "hysteresis_mv": (after_zero - after_one) * 1000,
    }


def main():
    _, (log,) = run_inputs("sense", ["run.log"], supply=False)
    values = read_measures(log, NEEDED, "sense")
    after_zero, after_one = searches(log, values["vsup"])
    for name, value in figures(values, after_zero, after_one).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
