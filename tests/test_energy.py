"""Tests of the read-energy post script."""
import pytest

from post_script import ROOT, figures, run_post

SCRIPT = ROOT / "benches" / "post" / "energy.py"
CASES = ROOT / "tests" / "cases" / "energy"


def run(tmp_path, log_name, deck="deck.sp", vdd="1.8"):
    files = {"run.sp": deck and CASES / deck, "run.log": log_name and CASES / log_name}
    return run_post(SCRIPT, tmp_path, files, vdd)


def test_known_answer(tmp_path):
    # 3 pC from the supply and 5 + 5 + 30 fC into PRE, SAE and RE, at 1.8 V
    got = figures(run(tmp_path, "nominal.log"))
    assert got["energy_vdd_pj"] == pytest.approx(5.4)
    assert got["energy_pre_pj"] == pytest.approx(0.009)
    assert got["energy_re_pj"] == pytest.approx(0.054)
    assert got["energy_d0_pj"] == pytest.approx(0.0, abs=1e-12)
    assert got["energy_pins_pj"] == pytest.approx(0.072)
    assert got["energy_pj"] == pytest.approx(5.472)
    assert got["rwl_rise_mv"] == pytest.approx(30.0)
    assert got["rwl_data_mv"] == pytest.approx(20.0)
    assert got["write_energy_pins_pj"] == pytest.approx(0.018)
    assert got["write_energy_pj"] == pytest.approx(1.818)
    assert got["standby_ua"] == pytest.approx(10.0)


def test_data_dependence_is_a_size(tmp_path):
    # zeros leaving the wordline higher than ones still count: 30 mV the other way
    got = figures(run(tmp_path, "zeros_higher.log"))
    assert got["rwl_data_mv"] == pytest.approx(30.0)
    assert got["rwl_rise_mv"] == pytest.approx(10.0)


def test_scales_with_supply(tmp_path):
    assert figures(run(tmp_path, "nominal.log", vdd="0.9"))["energy_pj"] == pytest.approx(2.736)


@pytest.mark.parametrize("log_name", ["backwards.log", "missing.log", "garbled.log", None])
def test_bad_log_fails(tmp_path, log_name):
    result = run(tmp_path, log_name)
    assert result.returncode != 0
    assert "energy_pj" not in result.stdout


def test_pin_without_integrator_fails(tmp_path):
    assert run(tmp_path, "nominal.log", deck="deck_no_integrator.sp").returncode != 0


def test_missing_deck_fails(tmp_path):
    assert run(tmp_path, "nominal.log", deck=None).returncode != 0


def test_needs_supply(tmp_path):
    assert run(tmp_path, "nominal.log", vdd="").returncode != 0


def test_needs_write_measures(tmp_path):
    assert run(tmp_path, "nominal.log", deck="deck_no_write.sp").returncode != 0


def test_idle_window_must_run_forwards(tmp_path):
    assert run(tmp_path, "nominal.log", deck="deck_idle_reversed.sp").returncode != 0
