#!/usr/bin/env python3
"""Sense bench logs with known answers, typed out for tests/test_sense_post.py."""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
SUPPLY = 1.8
LIMIT = 0.16
STEPS = 9


def search(previous, threshold, steps=STEPS):
    """Steps of a bisection against a decision that gives 1 below the threshold."""
    low, high = -LIMIT, LIMIT
    lines = []
    for _ in range(steps):
        middle = (low + high) / 2
        q = SUPPLY if middle < threshold else 4.6e-7
        lines.append(f"offset_step: previous = {previous} vd = {middle:.6g} q = {q:g}")
        if q > SUPPLY / 2:
            low = middle
        else:
            high = middle
    return lines


def measures(t_one=0.7e-9, t_zero=0.6e-9, kick_one=0.004, kick_zero=-0.006):
    """Measure lines: strobes at 15 and 25 ns, inputs 30 mV apart before each strobe."""
    values = {
        "vsup": SUPPLY,
        "t_sae_one": 15e-9, "t_q_one": 15e-9 + t_one,
        "t_sae_zero": 25e-9, "t_q_zero": 25e-9 + t_zero,
        "rbl_one_before": 1.58, "cref_one_before": 1.61,
        "rbl_one_after": 1.32 + kick_one, "cref_one_after": 1.35,
        "rbl_zero_before": 1.64, "cref_zero_before": 1.61,
        "rbl_zero_after": 1.38 + kick_zero, "cref_zero_after": 1.35,
    }
    return [f"{name:<20}=  {value:.6e}" for name, value in values.items()]


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    write("nominal.log", measures() + search(0.03, 0.0123) + search(-0.03, -0.0051))
    write("worse_after_one.log", measures(t_one=0.6e-9, t_zero=0.9e-9, kick_one=-0.008, kick_zero=0.002)
          + search(0.03, 0.002) + search(-0.03, -0.0151))
    write("unbracketed.log", measures() + search(0.03, 0.175) + search(-0.03, -0.0051))
    write("short_search.log", measures() + search(0.03, 0.0123, steps=8) + search(-0.03, -0.0051))
    write("one_search.log", measures() + search(0.03, 0.0123))
    write("missing.log", [line for line in measures() if not line.startswith("t_q_zero")]
          + search(0.03, 0.0123) + search(-0.03, -0.0051))
    garbled = search(0.03, 0.0123)
    garbled[3] = garbled[3].replace("q = ", "q = x")
    write("garbled.log", measures() + garbled + search(-0.03, -0.0051))
    off_path = search(0.03, 0.0123)
    off_path[2] = off_path[2].replace("vd = ", "vd = 1")
    write("off_path.log", measures() + off_path + search(-0.03, -0.0051))
    write("q_early.log", measures(t_one=-0.1e-9) + search(0.03, 0.0123) + search(-0.03, -0.0051))


if __name__ == "__main__":
    main()
