"""Tests of the model's equations and fits."""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import equations, fit, predict  # noqa: E402
from model.params import load_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def base(**changes):
    p = {"VDD": 1.8, "U_T": 0.025, "I_S": 1e-12, "N_SUB": 1.5, "LAMBDA_DIBL": 0.5, "I_JUNCTION": 0.0,
         "G_JUNCTION": 0.0, "C_SN": 10e-15}
    p.update(changes)
    return p


def say(text):
    print(f"test_model: {text}", flush=True)


def test_thermal_voltage():
    say("kT/q at 27 C")
    assert equations.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_write_device_flows_from_wbl_into_a_low_node():
    say("MW current, WBL above SN")
    # source WBL = VDD: exp(0) (1 - exp(-32)) exp(0.5 x 0.8)
    assert equations.write_device_current(1.0, 1.8, base()) == pytest.approx(1e-12 * math.exp(0.4), rel=1e-6)


def test_write_device_drains_a_high_node_into_wbl():
    say("MW current, SN above WBL, source at VDD and below it")
    assert equations.write_device_current(1.8, 0.0, base()) == pytest.approx(-1e-12 * math.exp(0.9), rel=1e-6)
    # source SN = 1.5 V: exp(-0.3 / 0.0375) exp(0.75)
    expected = -1e-12 * math.exp(-8.0) * math.exp(0.75)
    assert equations.write_device_current(1.5, 0.0, base()) == pytest.approx(expected, rel=1e-6)


def test_junction_current_into_sn_below_vdd_and_out_above():
    say("junction leakage")
    p = base(I_JUNCTION=2e-12, G_JUNCTION=1e-12)
    assert equations.junction_current(0.8, p) == pytest.approx(3e-12, rel=1e-6)
    assert equations.junction_current(1.8, p) == 0.0
    assert equations.junction_current(1.825, p) == pytest.approx(2e-12 * (1 - math.e) - 0.025e-12, rel=1e-6)


def test_decay_of_a_one_is_logarithmic():
    say("a 1 against WBL = 0 against the closed form")
    p = base(LAMBDA_DIBL=0.0)
    n_ut = 1.5 * 0.025
    for pause in (1e-5, 1e-3, 1e-1):
        closed = 1.8 - n_ut * math.log(math.exp(0.1 / n_ut) + 1e-12 * pause / (10e-15 * n_ut))
        assert equations.sn_after(1.7, 0.0, pause, p) == pytest.approx(closed, abs=1e-3)


def test_zero_climbs_at_constant_current():
    say("a 0 against WBL = VDD at constant current")
    p = base(LAMBDA_DIBL=0.0)
    # 1 pA into 10 fF for 1 ms: 0.1 V
    assert equations.sn_after(1.0, 1.8, 1e-3, p) == pytest.approx(1.1, abs=1e-3)
    assert equations.time_to_reach(1.0, 1.1, 1.8, p) == pytest.approx(1e-3, rel=1e-3)


def test_decay_stops_at_the_equilibrium():
    say("junction against channel: SN settles where they balance")
    p = base(I_JUNCTION=1e-12)
    equilibrium = equations.sn_equilibrium(1.8, 0.0, p)
    assert equations.sn_current(equilibrium, 0.0, p) == pytest.approx(0.0, abs=1e-17)
    assert equations.sn_after(1.8, 0.0, 10.0, p) == pytest.approx(equilibrium, abs=1e-4)


def test_couplings():
    say("write bitline and read wordline coupling")
    p = {"K_WBL": 0.0136, "K_RWL": 0.023, "VDD": 1.98, "V_RL": 0.78, "V_WRITE_1": 2.05, "V_WRITE_0": 0.93}
    assert equations.wbl_coupling(0.93, 0.0, 1.98, p) == pytest.approx(0.93 + 0.026928, abs=1e-6)
    assert equations.wbl_coupling(2.05, 1.98, 0.0, p) == pytest.approx(2.05 - 0.026928, abs=1e-6)
    assert equations.read_coupling(1.5, p) == pytest.approx(1.5 - 0.023 * 1.2, abs=1e-9)
    assert equations.written_level(1, p) == 2.05 and equations.written_level(0, p) == 0.93


def test_read_current_square_law_and_subthreshold():
    say("MR's current above and below threshold")
    p = {"K_READ": 1e-4, "V_RL": 0.7, "V_TN": 0.6, "N_READ": 1.2, "U_T": 0.025}
    assert equations.read_current(1.8, p) == pytest.approx(1e-4 * 0.25, rel=2e-3)
    below = 1e-4 * (0.06 * math.log1p(math.exp(-5.0))) ** 2
    assert equations.read_current(1.0, p) == pytest.approx(below, rel=1e-6)


def test_rbl_at_strobe_and_floor():
    say("RBL at the strobe, free and on the floor")
    p, _ = load_parameters(CASES / "params.json")
    v_gate = equations.read_coupling(1.3, p)
    free = 1.8 + 0.03 - equations.read_current(v_gate, p) * 3.9e-9 / 2.8e-14
    assert equations.rbl_at_strobe(1.3, None, 0, p) == pytest.approx(free, abs=1e-4)
    strong = equations.rbl_at_strobe(2.2, 1.85, 15, p)
    assert strong == pytest.approx(1.2, abs=0.06)
    assert equations.rbl_floor(1.85, 7, p) == pytest.approx(1.15)
    assert equations.rbl_floor(1.75, 15, p) == pytest.approx(1.1)
    assert equations.rbl_floor(1.85, 0, p) == pytest.approx(0.75)


def test_reference_taps_and_settling():
    say("VREF taps and their RC")
    p = {"VDD": 1.8, "TAU_VREF": 1e-7, "V_CREF_STEP": 0.02}
    assert equations.tap_voltage(13, p) == pytest.approx(0.89 * 1.8)
    assert equations.tap_voltage(0, p) == pytest.approx(0.9)
    settled = equations.vref_settled(13, 0, 1e-7, p)
    assert settled == pytest.approx(0.89 * 1.8 + (0.9 - 0.89 * 1.8) / math.e)
    assert equations.cref_at_strobe(1.0, p) == pytest.approx(1.02)


def test_reads_wrong_sides():
    say("a 1 fails high, a 0 fails low")
    assert equations.reads_wrong(1, 1.6, 1.5)
    assert not equations.reads_wrong(1, 1.4, 1.5)
    assert equations.reads_wrong(0, 1.4, 1.5)
    assert not equations.reads_wrong(0, 1.6, 1.5)
    assert equations.reads_wrong(0, 1.52, 1.5, v_os=0.03)


def test_noise_and_offset():
    say("noise estimate and offset sigma")
    p = {"TEMP": 27.0, "C_REF": 30e-15, "C_RBL": 30e-15, "V_NOISE_SA": 1e-3}
    sampled = 1.380649e-23 * 300.15 * 2 / 30e-15
    assert equations.noise_rms(p) == pytest.approx(math.sqrt(1e-6 + sampled), rel=1e-9)
    assert equations.offset_sigma(3.73e-3) == pytest.approx(5.275e-3, rel=1e-3)


def test_pelgrom_size_factor():
    say("the kit's size terms of the pair's mismatch")
    from model import runs
    assert runs.pelgrom_size_factor(2.5, 0.5) == pytest.approx(1.12 * 1.063 * 1.0438, rel=1e-4)


def test_leakage_fit_recovers_its_parameters():
    say("leakage fit on currents from known parameters")
    truth = base(VDD=1.98, U_T=0.0326, I_S=2.5e-12, N_SUB=1.1, LAMBDA_DIBL=0.39, I_JUNCTION=1.5e-12,
                 G_JUNCTION=1e-12)
    levels = [0.02 * k for k in range(100)]
    low = [(v, equations.sn_current(v, 0.0, truth)) for v in levels]
    high = [(v, equations.sn_current(v, 1.98, truth)) for v in levels]
    start = {key: truth[key] for key in ("VDD", "U_T", "C_SN")}
    fitted, rms = fit.fit_leakage(low, high, start)
    assert rms < 1e-3
    for name in ("I_S", "N_SUB", "LAMBDA_DIBL", "I_JUNCTION"):
        assert fitted[name] == pytest.approx(truth[name], rel=0.02), name


def test_read_fit_recovers_its_parameters():
    say("read fit on discharges from known parameters")
    truth, _ = load_parameters(CASES / "params.json")
    cases = []
    for k in range(30):
        v = 0.9 + 0.04 * k
        rbl = equations.rbl_at_strobe(v, None, 0, dict(truth, V_RBL_FLOOR_ZEROS=-10.0))
        cases.append({"sn_idle": v, "rbl": rbl, "others": "zeros"})
    start = dict(truth, K_READ=0.0, V_TN=0.0, N_READ=0.0)
    fitted, rms = fit.fit_read(cases, start)
    assert rms < 1e-4
    assert fitted["K_READ"] == pytest.approx(truth["K_READ"], rel=0.02)
    assert fitted["V_TN"] == pytest.approx(truth["V_TN"], abs=0.005)


def test_retention_takes_the_worse_bit():
    say("retention is the earlier of the 1 and the 0")
    p, _ = load_parameters(CASES / "params.json")
    retention, one, zero = predict.retention(p)
    found = [t for t in (one, zero) if t is not None]
    assert found and retention == min(found)
    # the 0 that reads wrong sits exactly at C_REF
    v_sn = predict.level_after_pause(0, 1, zero, p)
    cref = equations.cref_at_strobe(equations.tap_voltage(13, p), p)
    assert equations.rbl_at_strobe(v_sn, v_sn, 0, p) == pytest.approx(cref, abs=2e-3)
