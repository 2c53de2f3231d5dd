#!/usr/bin/env python3
"""Model bench: block runs at the corner, the fit, and the model's retention."""
import os
import resource
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# this script's own name would hide the model package
sys.path[:] = [entry for entry in sys.path if pathlib.Path(entry or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
from model import equations, fit, predict, runs  # noqa: E402
from model.params import PARAMETER_UNITS, save_parameters  # noqa: E402
from stimulus import read_timing  # noqa: E402

READ_POINTS = 20
# weakest levels with the other rows at 0, whose cell stays off: common-mode kick and precharge step
OFF_POINTS = 3
SEQUENCER_WE = 8e-9
# largest misfit expected (rows model_leakage_fit, model_read_fit, model_floor_fit): relative for the
# leakage, volts for the read and the floor
LEAK_RMS_LIMIT, READ_RMS_LIMIT, FLOOR_RMS_LIMIT = 0.1, 0.005, 0.03
# The pair integrates for about the first quarter nanosecond after SAE before the latch takes over,
# so its noise is taken up to 1 / (2 x 0.25 ns).
NOISE_BANDWIDTH = 2e9


def say(text):
    print(f"model: {text}", flush=True)


def fail(text):
    print(f"model: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def simulate(folder, name, deck):
    """Run one deck in ngspice; a non-zero exit or an error line in the log fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        fail(f"{name}: ngspice exited {result.returncode}; see {name}.log")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        fail(f"{name}: {errors[0]}; see {name}.log")
    say(f"{name}: done")
    return log


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
        values[key] = os.environ[key]
    try:
        values["vdd"] = float(values["SIGNOFF_VDD"])
        values["temp"] = float(values["SIGNOFF_TEMP"])
    except ValueError:
        fail("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")
    return values


def main():
    env = environment()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / ".spiceinit").write_text(runs.SPICEINIT)
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"]
    timing = read_timing()
    k_pin = int(timing["k_pin"])
    vref = equations.tap_voltage(k_pin, {"VDD": vdd})
    p = {"VDD": vdd, "TEMP": env["temp"], "U_T": equations.thermal_voltage(env["temp"])}

    try:
        # sweep SN's leakage, take the node capacitances
        log = simulate(folder, "leakage", runs.leakage_deck(header, netlist, vdd, vref))
        measures = runs.read_measures(log, runs.LEAKAGE_MEASURES, "leakage")
        sweep_low = runs.read_sweep((folder / "leak_wbl0.txt").read_text(), 0.0, vdd, runs.SWEEP_STEP, "leak_wbl0")
        sweep_high = runs.read_sweep((folder / "leak_wbl1.txt").read_text(), 0.0, vdd, runs.SWEEP_STEP,
                                     "leak_wbl1")
        p["C_SN"] = (measures["c_sn_0"] + measures["c_sn_1"] + measures["c_sn_2"]) / 3.0
        p["C_RBL"], p["C_REF"] = measures["c_rbl"], measures["c_ref"]
        v_rl_idle = measures["v_rl_idle"]

        # write through the drivers, step VREF
        deck, _ = runs.write_deck(header, netlist, timing, vdd, SEQUENCER_WE, p["C_REF"])
        log = simulate(folder, "write", deck)
        writes = runs.read_measures(log, runs.write_measures(), "write")
        p["V_WRITE_1"], p["V_WRITE_0"] = writes["one_level"], writes["zero_level"]
        p["V_WRITE_1_SEQ"], p["V_WRITE_0_SEQ"] = writes["one_long_level"], writes["zero_long_level"]
        p["K_WBL"] = (writes["zero_flipped"] - writes["zero_level"]) / vdd
        p["TAU_VREF"] = (writes["t_vref_95"] - writes["t_vref_63"]) / 2.0
        for name, tap in (("vref_start", 0), ("vref_final", 15)):
            if abs(writes[name] - equations.tap_voltage(tap, p)) > 0.01 * vdd:
                fail(f"write: VREF at tap {tap} is {writes[name]:.4f} V, not {equations.tap_voltage(tap, p):.4f} V")

        # read across the selected level, the other rows at 1, as a checkerboard leaves them, and at 0
        grid = runs.read_grid(p["V_WRITE_0"] - 0.2, p["V_WRITE_1"], READ_POINTS)
        others = {"ones": (p["V_WRITE_1"], p["V_WRITE_1"]), "half": (p["V_WRITE_1"], p["V_WRITE_0"]),
                  "zeros": (p["V_WRITE_0"], p["V_WRITE_0"])}
        cases = []
        for kind, (even, odd) in others.items():
            for k, level in enumerate(grid):
                cases.append({"name": f"{kind}{k}", "kind": kind, "selected": level, "even": even, "odd": odd,
                              "kick": kind == "zeros"})
        deck = runs.read_deck(header, netlist, timing, vdd, cases, p["V_WRITE_1"], 0.5 * (vdd + v_rl_idle))
        log = simulate(folder, "read", deck)
        values = runs.read_measures(log, runs.read_measure_names(cases), "read")
        reads = []
        for case in cases:
            quantities = runs.READ_QUANTITIES + (runs.KICK_QUANTITIES if case["kick"] else ())
            result = {quantity: values[f"{quantity}_{case['name']}"] for quantity in quantities}
            result["others"] = case["kind"]
            reads.append(result)

        # take the sense amplifier's noise
        log = simulate(folder, "noise", runs.noise_deck(header, netlist, vdd, vref, NOISE_BANDWIDTH))
        noise = runs.read_measures(log, runs.NOISE_MEASURES, "noise")
        sigma_vt = runs.pair_sigma_vt(header)
    except runs.RunError as error:
        fail(str(error))

    # fit the leakage and the read path
    decided = [case for case in reads if "rbl_decided" in case]
    off = sorted(decided, key=lambda case: case["sn_idle"])[:OFF_POINTS]
    balanced = min(decided, key=lambda case: abs(case["rbl"] - case["cref"]))
    p["V_RL"] = min((case for case in reads if case["others"] == "ones"), key=lambda case: case["sn_idle"])["v_rl"]
    p["T_DEV"] = sum(case["t_strobe"] - case["t_rwl"] for case in reads) / len(reads)
    p["V_RBL_STEP"] = sum(case["rbl"] for case in off) / len(off) - vdd
    p["V_CREF_STEP"] = sum(case["cref"] for case in reads) / len(reads) - vref
    p["K_RWL"] = sum(case["sn_idle"] - case["sn_read"] for case in off) / len(off) / (vdd - p["V_RL"])
    p["V_KICK"] = sum(0.5 * (case["rbl_decided"] + case["cref_decided"] - case["rbl"] - case["cref"])
                      for case in off) / len(off)
    # differential kick of the read nearest balance, less its cell's own discharge until the decision
    discharge = (vdd + p["V_RBL_STEP"] - balanced["rbl"]) / p["T_DEV"] * (balanced["t_decided"] - balanced["t_strobe"])
    p["V_KICK_DIFF"] = ((balanced["rbl_decided"] - balanced["cref_decided"]) - (balanced["rbl"] - balanced["cref"])
                        + discharge)
    try:
        leakage, leak_rms = fit.fit_leakage(sweep_low, sweep_high, p)
        p.update(leakage)
        read_fit, read_rms = fit.fit_read(reads, p)
        p.update(read_fit)
        floor, floor_rms = fit.fit_floor(reads, p)
        p.update(floor)
    except ValueError as error:
        fail(f"fit: {error}")
    # a poor fit is a figure with its own rows, so that a circuit that leaves the equations' form is
    # still judged on its retention
    for name, rms, limit in (("leakage", leak_rms, LEAK_RMS_LIMIT), ("read", read_rms, READ_RMS_LIMIT),
                             ("floor", floor_rms, FLOOR_RMS_LIMIT)):
        if not rms <= limit:
            say(f"the {name} fit misses its runs by {rms:.3g} rms, more than {limit}")

    # add noise and offset
    if abs(noise["balance"]) > 0.05 * vdd:
        fail(f"noise: the amplifier is not at its balance point ({noise['balance']:.3f} V)")
    p["V_NOISE_SA"] = noise["noise_in_total"]
    p["V_NOISE"] = equations.noise_rms(p)
    p["V_OS"] = 0.0
    p["V_OS_SIGMA"] = equations.offset_sigma(sigma_vt)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime
    retention, one, zero = predict.retention(p, k_pin)
    try:
        shown = str(folder.resolve().relative_to(ROOT))
    except ValueError:
        shown = str(folder)
    run = {"corner": env["SIGNOFF_CORNER"], "folder": shown, "bench": "model"}
    save_parameters(folder / "model_params.json", p, run)

    say("fitted parameters (SI units)")
    for name in PARAMETER_UNITS:
        say(f"  {name:18s} {p[name]: .5e} {PARAMETER_UNITS[name]}")
    say(f"fit rms: leakage {leak_rms:.3f} (relative), read {read_rms * 1e3:.2f} mV, floor {floor_rms * 1e3:.2f} mV")
    say(f"ngspice CPU time of the four runs: {cpu:.1f} s")
    say("noise is an estimate from .noise; the sense offset sigma is the kit's threshold mismatch of the pair")
    say(f"differential kick at the decision of the read nearest balance: {p['V_KICK_DIFF'] * 1e3:.1f} mV "
        "(its cell's own discharge taken out)")
    print(f"leakage_fit_pct = {leak_rms * 100:.4g}")
    print(f"read_fit_mv = {read_rms * 1e3:.4g}")
    print(f"floor_fit_mv = {floor_rms * 1e3:.4g}")
    print(f"noise_estimate_mv = {p['V_NOISE'] * 1e3:.4g}")
    print(f"offset_sigma_mv = {p['V_OS_SIGMA'] * 1e3:.4g}")
    print(f"kick_common_mv = {p['V_KICK'] * 1e3:.4g}")
    if one is not None:
        print(f"retention_one_us = {one * 1e6:.6g}")
    else:
        say("a 1 held against WBL = 0 never reads wrong at K_PIN within 1 s")
    if zero is not None:
        print(f"retention_zero_us = {zero * 1e6:.6g}")
    else:
        say("a 0 held against WBL = VDD never reads wrong at K_PIN within 1 s")
    if retention is None:
        fail("no bit reads wrong within 1 s: retention lies beyond the model's search")
    print(f"retention_us = {retention * 1e6:.6g}")


if __name__ == "__main__":
    main()
