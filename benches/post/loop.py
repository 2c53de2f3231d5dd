#!/usr/bin/env python3
"""Phase margin of the read level's loop, and its power-up time, from the loop bench's data files.

Each loop_LOAD.txt holds ngspice's wrdata of v(vrl) and v(vfb) from an AC run with the loop opened
at the sense port: frequency, real and imaginary part of each. The loop gain is -v(vrl)/v(vfb).
start.txt holds time, the rail and time, the supply of the power-up run.
"""
import cmath
import math

from logs import fail, run_inputs

TOOL = "loop"
LOADS = ("0", "100u", "400u")
SETTLE_BAND = 0.010     # V: the rail counts as up once it stays this close to its final value
FINAL_BAND = 0.002      # V: the last tenth of the record must stay this close, or the run was too short


def numbers(text, name, columns):
    """Rows of floats from a wrdata file; any other line, or a short or long row, fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            fail(TOOL, f"{name} line {number}: {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            fail(TOOL, f"{name} line {number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in row):
            fail(TOOL, f"{name} line {number}: not finite: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        fail(TOOL, f"{name}: fewer than two points")
    return rows


def loop_figures(rows, name):
    """DC gain, unity-gain frequency (Hz) and phase margin (degrees) of one loop-gain sweep."""
    freqs, gains = [], []
    for row in rows:
        rail = complex(row[1], row[2])
        sense = complex(row[4], row[5])
        if sense == 0:
            fail(TOOL, f"{name}: no signal at the sense port at {row[0]:g} Hz")
        freqs.append(row[0])
        gains.append(-rail / sense)
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        fail(TOOL, f"{name}: frequencies do not rise")

    first = gains[0]
    if abs(first) <= 1 or abs(math.degrees(cmath.phase(first))) > 30:
        fail(TOOL, f"{name}: the loop gain at {freqs[0]:g} Hz is {first:.3g}, not a negative-feedback gain above 1")

    # phase unwrapped from the lowest frequency, where it is near 0
    phases = [math.degrees(cmath.phase(first))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)

    for k in range(1, len(gains)):
        if abs(gains[k]) < 1:
            # interpolate |T| = 1 on log frequency and log magnitude
            m0, m1 = math.log(abs(gains[k - 1])), math.log(abs(gains[k]))
            share = m0 / (m0 - m1)
            f_unity = math.exp(math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1])))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return abs(first), f_unity, 180 + phase
    fail(TOOL, f"{name}: the loop gain stays above 1 up to {freqs[-1]:g} Hz")


def start_time(rows):
    """Seconds from the supply reaching its level to the rail staying within SETTLE_BAND of its final value."""
    times = [row[0] for row in rows]
    rail = [row[1] for row in rows]
    supply = [row[3] for row in rows]
    top = max(supply)
    if top <= 0:
        fail(TOOL, "start.txt: the supply never rises")
    ramp_end = next(t for t, v in zip(times, supply) if v >= 0.999 * top)
    final = rail[-1]
    tail = [v for t, v in zip(times, rail) if t >= times[-1] - 0.1 * (times[-1] - times[0])]
    if max(abs(v - final) for v in tail) > FINAL_BAND:
        fail(TOOL, "start.txt: the rail is still moving at the end of the run")
    outside = [t for t, v in zip(times, rail) if abs(v - final) > SETTLE_BAND]
    if not outside:
        fail(TOOL, "start.txt: the rail never left its final value, so no power-up was simulated")
    return max(0.0, outside[-1] - ramp_end), final


def load_figures(loads, texts, names):
    """{load: (dc gain, unity-gain frequency, phase margin)} from each load's file, each printed."""
    results = {}
    for load, name, text in zip(loads, names, texts):
        results[load] = loop_figures(numbers(text, name, 6), name)
    for load, (dc_gain, f_unity, margin) in results.items():
        print(f"dc_gain_{load} = {dc_gain:.4g}")
        print(f"ugf_mhz_{load} = {f_unity / 1e6:.4g}")
        print(f"pm_deg_{load} = {margin:.4g}")
    return results


def main():
    names = [f"loop_{load}.txt" for load in LOADS]
    _, texts = run_inputs(TOOL, names + ["start.txt"], supply=False)
    results = load_figures(LOADS, texts, names)
    print(f"pm_deg = {min(margin for _, _, margin in results.values()):.4g}")
    print(f"ugf_mhz = {max(f_unity for _, f_unity, _ in results.values()) / 1e6:.4g}")
    print(f"dc_gain = {min(dc_gain for dc_gain, _, _ in results.values()):.4g}")
    t_start, final = start_time(numbers(texts[-1], "start.txt", 4))
    print(f"t_start_ns = {t_start * 1e9:.4g}")
    print(f"vrl_final = {final:.4g}")


if __name__ == "__main__":
    main()
