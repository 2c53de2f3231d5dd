"""Tests of the sequencer benches' constants script."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "logic" / "tb" / "bench_constants.py"

TIMING = """* pin timing
.param t_cycle = 10n
.param t_pre_re = 0.5n
.param t_re_sae = 4n
.param t_latch = 1.5n
.param t_re_pre = 1n
.param t_su = 1n
.param t_we = 5n
.param t_hold = 1n
.param k_pin = 13
.param t_pu = 2.5u
"""

NAMES = ("VDD", "U_T", "N_SUB", "I_S", "LAMBDA_DIBL", "I_JUNCTION", "C_SN", "V_WRITE_1", "V_WRITE_0", "K_READ", "V_RL",
         "V_TN", "T_DEV", "C_RBL", "TAU_VREF")


def model(floors):
    lines = [f"localparam real {name} = 1.0;" for name in NAMES]
    lines += [f"localparam real {name} = {value};" for name, value in floors.items()]
    return "// parameters\n" + "\n".join(lines) + "\n"


def run(tmp_path, timing=TIMING, floors=None):
    (tmp_path / "timing.spice").write_text(timing)
    (tmp_path / "params.svh").write_text(model({"V_RBL_FLOOR": 0.4} if floors is None else floors))
    output = tmp_path / "constants.svh"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "timing.spice"), str(tmp_path / "params.svh"),
                             str(output)], capture_output=True, text=True)
    return result, output


def values(output):
    found = {}
    for line in output.read_text().splitlines():
        if line.startswith("localparam"):
            name, value = line.split()[2], line.split("=")[1].strip(" ;")
            found[name] = float(value)
    return found


def test_known_timing(tmp_path):
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = values(output)
    assert found["PIN_T_PRE_RE"] == pytest.approx(0.5e-9)
    assert found["PIN_T_RE_SAE"] == pytest.approx(4e-9)
    assert found["PIN_T_LATCH"] == pytest.approx(1.5e-9)
    assert found["PIN_T_HOLD"] == pytest.approx(1e-9)
    assert found["PIN_K"] == 13
    assert found["BENCH_RBL_FLOOR"] == pytest.approx(0.4)


@pytest.mark.parametrize("text, value", [("2.5u", 2.5e-6), ("100p", 1e-10), ("3m", 3e-3), ("1meg", 1e6), ("7", 7.0)])
def test_spice_suffixes(tmp_path, text, value):
    result, output = run(tmp_path, timing=TIMING.replace("t_su = 1n", f"t_su = {text}"))
    assert result.returncode == 0, result.stderr
    assert values(output)["PIN_T_SU"] == pytest.approx(value)


@pytest.mark.parametrize("floors", [{"V_RBL_FLOOR_ONES": 0.3, "V_RBL_FLOOR_ZEROS": 0.5},
                                    {"V_RBL_FLOOR_ONES": 0.5, "V_RBL_FLOOR_ZEROS": 0.3}])
def test_lower_floor_in_either_order(tmp_path, floors):
    result, output = run(tmp_path, floors=floors)
    assert result.returncode == 0, result.stderr
    assert values(output)["BENCH_RBL_FLOOR"] == pytest.approx(0.3)


@pytest.mark.parametrize("timing", [TIMING.replace(".param t_su = 1n\n", ""), TIMING.replace("t_we = 5n", "t_we = five"),
                                    TIMING.replace("k_pin = 13", "k_pin = 13.5")])
def test_missing_or_garbled_timing_fails(tmp_path, timing):
    result, output = run(tmp_path, timing=timing)
    assert result.returncode != 0
    assert not output.exists()


def test_missing_floor_fails(tmp_path):
    result, output = run(tmp_path, floors={})
    assert result.returncode != 0
    assert not output.exists()


def test_missing_model_parameter_fails(tmp_path):
    (tmp_path / "timing.spice").write_text(TIMING)
    (tmp_path / "params.svh").write_text(model({"V_RBL_FLOOR": 0.4}).replace("localparam real C_SN = 1.0;\n", ""))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "timing.spice"), str(tmp_path / "params.svh"),
                             str(tmp_path / "out.svh")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "C_SN" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "none.svh"),
                             str(tmp_path / "out.svh")], capture_output=True, text=True)
    assert result.returncode != 0


def test_clashing_name_fails(tmp_path):
    result, output = run(tmp_path, floors={"V_RBL_FLOOR": 0.4, "PIN_K": 13.0})
    assert result.returncode != 0
    assert "PIN_K" in result.stderr
