"""Tests of the read level's loop post script: phase margin, unity gain and power-up time."""
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from post_script import figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
LOADS = ("0", "100u", "400u")


def two_pole(gain, f1, f2):
    """Loop gain A / ((1 + jf/f1)(1 + jf/f2))."""
    return lambda f: gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def unity_and_margin(gain, f1, f2):
    """The known answer, by bisection on |T| = 1 and the poles' phase there."""
    loop = two_pole(gain, f1, f2)
    low, high = f1, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(loop(mid)) > 1 else (low, mid)
    f_unity = math.sqrt(low * high)
    return f_unity, 180 - math.degrees(math.atan(f_unity / f1)) - math.degrees(math.atan(f_unity / f2))


def write_loop(path, loop, sign=-1):
    """wrdata layout: f, re and im of v(vrl), f, re and im of v(vfb); v(vfb) = 1, v(vrl) = sign * T."""
    lines = []
    for k in range(321):
        f = 1e3 * 10 ** (k / 40)
        rail = sign * loop(f)
        lines.append(f"{f:.9e} {rail.real:.9e} {rail.imag:.9e} {f:.9e} 1.0 0.0")
    path.write_text("\n".join(lines) + "\n")


def write_start(path, tau, final=0.7, ramp=100e-9, stop=4e-6, vdd=1.8):
    """Supply ramping to vdd in `ramp`, then the rail rising to `final` with time constant tau."""
    lines = []
    for k in range(4001):
        t = k * stop / 4000
        supply = vdd * min(t / ramp, 1.0)
        rail = final * (1 - math.exp(-(t - ramp) / tau)) if t > ramp else 0.0
        lines.append(f"{t:.9e} {rail:.9e} {t:.9e} {supply:.9e}")
    path.write_text("\n".join(lines) + "\n")


def fill(folder, loops, tau=200e-9):
    for load, loop in zip(LOADS, loops):
        write_loop(folder / f"loop_{load}.txt", loop)
    write_start(folder / "start.txt", tau)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "loop.py")], env=env,
                          capture_output=True, text=True)


def test_known_two_pole_loop(tmp_path):
    loop = two_pole(1000, 1e4, 1e7)
    fill(tmp_path, [loop, loop, loop])
    got = figures(run(tmp_path))
    f_unity, margin = unity_and_margin(1000, 1e4, 1e7)
    assert margin == pytest.approx(51.8, abs=0.2)
    assert got["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert got["ugf_mhz"] == pytest.approx(f_unity / 1e6, rel=0.01)
    assert got["dc_gain"] == pytest.approx(1000, rel=0.01)


@pytest.mark.parametrize("worst", [0, 2])
def test_worst_margin_taken_in_either_place(tmp_path, worst):
    # the second pole at 10 MHz leaves about 52 degrees, at 40 MHz about 76
    loops = [two_pole(1000, 1e4, 4e7)] * 3
    loops[worst] = two_pole(1000, 1e4, 1e7)
    fill(tmp_path, loops)
    got = figures(run(tmp_path))
    assert got["pm_deg"] == pytest.approx(unity_and_margin(1000, 1e4, 1e7)[1], abs=0.3)
    assert got[f"pm_deg_{LOADS[worst]}"] == pytest.approx(got["pm_deg"])
    assert got[f"pm_deg_{LOADS[2 - worst]}"] == pytest.approx(unity_and_margin(1000, 1e4, 4e7)[1], abs=0.3)


def test_known_power_up_time(tmp_path):
    loop = two_pole(1000, 1e4, 1e7)
    fill(tmp_path, [loop] * 3, tau=200e-9)
    # 0.7 V approached with 200 ns: within 10 mV after 200 ns * ln(70)
    assert figures(run(tmp_path))["t_start_ns"] == pytest.approx(200 * math.log(70), abs=2)


def test_positive_feedback_fails(tmp_path):
    fill(tmp_path, [two_pole(1000, 1e4, 1e7)] * 3)
    write_loop(tmp_path / "loop_100u.txt", two_pole(1000, 1e4, 1e7), sign=1)
    assert run(tmp_path).returncode != 0


def test_gain_that_never_falls_to_one_fails(tmp_path):
    fill(tmp_path, [two_pole(1e9, 1e4, 1e12)] * 3)
    assert run(tmp_path).returncode != 0


def test_rail_still_moving_fails(tmp_path):
    fill(tmp_path, [two_pole(1000, 1e4, 1e7)] * 3, tau=3e-6)
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["loop_0.txt", "loop_400u.txt", "start.txt"])
def test_missing_file_fails(tmp_path, name):
    fill(tmp_path, [two_pole(1000, 1e4, 1e7)] * 3)
    (tmp_path / name).unlink()
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["loop_100u.txt", "start.txt"])
def test_garbled_file_fails(tmp_path, name):
    fill(tmp_path, [two_pole(1000, 1e4, 1e7)] * 3)
    shutil.copy(CASES / "garbled.txt", tmp_path / name)
    assert run(tmp_path).returncode != 0
