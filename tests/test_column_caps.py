"""Tests of the column capacitance bench, run on a stand-in column with known capacitances."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "column_caps.sp"
STUB = ROOT / "tests" / "cases" / "column_caps" / "stub_column.spice"


def run(tmp_path, c_rbl, c_cref, r_leak="1e15", stub_text=None):
    stub = tmp_path / "stub.spice"
    stub.write_text(stub_text if stub_text is not None else STUB.read_text())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(
        "* column_caps on a stand-in column\n"
        f".param vdd=1.8 c_rbl={c_rbl} c_cref={c_cref} r_leak={r_leak}\n"
        f".include {stub}\n"
        f".include {DECK}\n")
    assert shutil.which("ngspice"), "ngspice is not installed: the column_caps deck cannot be checked"
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert match, log[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("c_rbl, c_cref", [(20, 30), (30, 20)])
def test_known_capacitances_in_both_orders(tmp_path, c_rbl, c_cref):
    log = run(tmp_path, f"{c_rbl}f", f"{c_cref}f")
    assert figure(log, "c_rbl_ff") == pytest.approx(c_rbl, rel=0.01)
    assert figure(log, "c_cref_ff") == pytest.approx(c_cref, rel=0.01)
    assert figure(log, "cref_ratio") == pytest.approx(c_cref / c_rbl, rel=0.02)


def test_drift_is_taken_out(tmp_path):
    # 30 MOhm on 30 fF drifts about 10 mV over 5 ns, a third of the 33 mV step
    log = run(tmp_path, "30f", "30f", r_leak="3e7")
    assert abs(figure(log, "rbl_drift_mv")) > 1
    assert figure(log, "c_rbl_ff") == pytest.approx(30, rel=0.03)
    assert figure(log, "cref_ratio") == pytest.approx(1.0, rel=0.03)


def test_missing_node_fails(tmp_path):
    text = STUB.read_text().replace("cref", "cref_elsewhere")
    log = run(tmp_path, "20f", "30f", stub_text=text)
    assert re.search(r"(?i)error", log)
    assert not re.search(r"^cref_ratio\s*=\s*\S+", log, re.MULTILINE)
