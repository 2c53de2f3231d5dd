"""Tests of the read-energy post script."""
import pytest

from post_script import ROOT, figures, run_post

SCRIPT = ROOT / "benches" / "post" / "energy.py"
CASES = ROOT / "tests" / "cases" / "energy"
GROUPS = ("column", "sense", "lines", "rows", "level", "ref", "decode", "write")


def run(tmp_path, log_name, deck="deck.sp", vdd="1.8"):
    files = {"run.sp": deck and CASES / deck, "run.log": log_name and CASES / log_name}
    return run_post(SCRIPT, tmp_path, files, vdd)


def test_known_answer(tmp_path):
    # repeated read: 2 pC from the groups, 5 + 5 + 30 fC into PRE, SAE and RE; the read whose outputs
    # rise: 2.1 pC from the groups (0.9 from sense) and 30 fC into RE, so it is the worse; at 1.8 V
    got = figures(run(tmp_path, "nominal.log"))
    assert got["repeat_energy_pj"] == pytest.approx(3.672)
    assert got["toggle_energy_pj"] == pytest.approx(3.834)
    assert got["energy_pj"] == pytest.approx(3.834)
    assert got["worse_read_toggle"] == 1
    assert got["energy_sense_pj"] == pytest.approx(1.62)
    assert got["energy_rows_pj"] == pytest.approx(0.9)
    assert got["energy_write_pj"] == pytest.approx(0.018)
    assert got["energy_supply_pj"] == pytest.approx(3.78)
    assert got["energy_pin_pre_pj"] == pytest.approx(0.0, abs=1e-12)
    assert got["energy_pin_re_pj"] == pytest.approx(0.054)
    assert got["energy_pin_d0_pj"] == pytest.approx(0.0, abs=1e-12)
    assert got["energy_pins_pj"] == pytest.approx(0.054)
    assert got["rwl_rise_mv"] == pytest.approx(30.0)
    assert got["rwl_data_mv"] == pytest.approx(20.0)
    assert got["write_energy_pins_pj"] == pytest.approx(0.018)
    assert got["write_energy_pj"] == pytest.approx(1.818)
    assert got["standby_ua"] == pytest.approx(10.0)


def test_repeated_read_when_worse(tmp_path):
    # the same with 0.3 pC less from sense in the read whose outputs rise: 3.294 against 3.672 pJ
    got = figures(run(tmp_path, "repeat_worse.log"))
    assert got["toggle_energy_pj"] == pytest.approx(3.294)
    assert got["energy_pj"] == pytest.approx(3.672)
    assert got["worse_read_toggle"] == 0
    assert got["energy_sense_pj"] == pytest.approx(1.44)
    assert got["energy_pin_pre_pj"] == pytest.approx(0.009)
    assert got["energy_pins_pj"] == pytest.approx(0.072)


@pytest.mark.parametrize("log_name", ["nominal.log", "repeat_worse.log"])
def test_parts_sum_to_the_read(tmp_path, log_name):
    got = figures(run(tmp_path, log_name))
    parts = sum(got[f"energy_{group}_pj"] for group in GROUPS) + got["energy_pins_pj"]
    assert parts == pytest.approx(got["energy_pj"])
    assert sum(value for name, value in got.items() if name.startswith("energy_pin_")) == pytest.approx(
        got["energy_pins_pj"])


def test_a_group_may_hand_charge_back(tmp_path):
    # the column group returns 0.05 pC over the write: 0.95 pC from the groups and 10 fC into D0
    got = figures(run(tmp_path, "column_returns.log"))
    assert got["write_energy_pj"] == pytest.approx(0.96 * 1.8)


def test_data_dependence_is_a_size(tmp_path):
    # zeros leaving the wordline higher than ones still count: 30 mV the other way
    got = figures(run(tmp_path, "zeros_higher.log"))
    assert got["rwl_data_mv"] == pytest.approx(30.0)
    assert got["rwl_rise_mv"] == pytest.approx(10.0)


def test_scales_with_supply(tmp_path):
    assert figures(run(tmp_path, "nominal.log", vdd="0.9"))["energy_pj"] == pytest.approx(1.917)


@pytest.mark.parametrize("log_name", ["backwards.log", "pin_backwards.log", "missing.log", "missing_group.log",
                                      "garbled.log", None])
def test_bad_log_fails(tmp_path, log_name):
    result = run(tmp_path, log_name)
    assert result.returncode != 0
    assert "energy_pj" not in result.stdout


@pytest.mark.parametrize("deck", ["deck_no_level.sp", "deck_unknown_group.sp", "deck_no_integrator.sp",
                                  "deck_no_write.sp", "deck_no_toggle.sp", "deck_idle_reversed.sp", None])
def test_bad_deck_fails(tmp_path, deck):
    result = run(tmp_path, "nominal.log", deck=deck)
    assert result.returncode != 0
    assert "energy_pj" not in result.stdout


def test_needs_supply(tmp_path):
    assert run(tmp_path, "nominal.log", vdd="").returncode != 0
