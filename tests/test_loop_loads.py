"""Tests of the read level's loop post script over a sweep of loads."""
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from post_script import figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "loop_loads.py"
CASES = ROOT / "tests" / "cases" / "loop_loads"
LOADS = ("0", "50u", "75u", "400u")


def two_pole(gain, f1, f2):
    """Loop gain A / ((1 + jf/f1)(1 + jf/f2))."""
    return lambda f: gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def margin_of(gain, f1, f2):
    """The known answer: phase margin in degrees, by bisection on |T| = 1."""
    loop = two_pole(gain, f1, f2)
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    f_unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(f_unity / f1)) - math.degrees(math.atan(f_unity / f2))


def write_loop(path, loop):
    """wrdata layout: f, re and im of v(vrl), f, re and im of v(vfb); v(vfb) = 1, v(vrl) = -T."""
    lines = []
    for k in range(321):
        f = 1e3 * 10 ** (k / 40)
        rail = -loop(f)
        lines.append(f"{f:.9e} {rail.real:.9e} {rail.imag:.9e} {f:.9e} 1.0 0.0")
    path.write_text("\n".join(lines) + "\n")


def write_start(path, tau=200e-9, final=0.7, ramp=100e-9, stop=4e-6):
    """Supply ramping to 1.8 V in `ramp`, then the rail rising to `final` with time constant tau."""
    lines = []
    for k in range(4001):
        t = k * stop / 4000
        rail = final * (1 - math.exp(-(t - ramp) / tau)) if t > ramp else 0.0
        lines.append(f"{t:.9e} {rail:.9e} {t:.9e} {1.8 * min(t / ramp, 1.0):.9e}")
    path.write_text("\n".join(lines) + "\n")


def fill(folder, loops, loads=LOADS):
    for load, loop in zip(loads, loops):
        write_loop(folder / f"loop_{load}.txt", loop)
    write_start(folder / "start.txt")


def run(folder, loads=LOADS):
    print(f"running loop_loads.py on {len(loads)} loads in {folder}")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *loads], env=env, capture_output=True, text=True)


def test_known_margin_and_start(tmp_path):
    loop = two_pole(1000, 1e4, 1e7)
    fill(tmp_path, [loop] * len(LOADS))
    got = figures(run(tmp_path))
    assert margin_of(1000, 1e4, 1e7) == pytest.approx(51.8, abs=0.2)
    assert got["pm_deg"] == pytest.approx(margin_of(1000, 1e4, 1e7), abs=0.3)
    assert got["t_start_ns"] == pytest.approx(200 * math.log(70), abs=2)


@pytest.mark.parametrize("worst", range(len(LOADS)))
def test_worst_load_found_wherever_it_lies(tmp_path, worst):
    # a second pole at 10 MHz leaves about 52 degrees, at 40 MHz about 76
    loops = [two_pole(1000, 1e4, 4e7)] * len(LOADS)
    loops[worst] = two_pole(1000, 1e4, 1e7)
    fill(tmp_path, loops)
    got = figures(run(tmp_path))
    assert got["pm_deg"] == pytest.approx(margin_of(1000, 1e4, 1e7), abs=0.3)
    assert got["pm_load_ua"] == float(LOADS[worst].rstrip("u"))
    other = LOADS[(worst + 1) % len(LOADS)]
    assert got[f"pm_deg_{other}"] == pytest.approx(margin_of(1000, 1e4, 4e7), abs=0.3)


def test_worst_of_two_in_both_orders(tmp_path):
    weak, strong = two_pole(1000, 1e4, 1e7), two_pole(1000, 1e4, 4e7)
    fill(tmp_path, [weak, strong], loads=("0", "100u"))
    first = figures(run(tmp_path, ("0", "100u")))
    second = figures(run(tmp_path, ("100u", "0")))
    assert first["pm_deg"] == second["pm_deg"] == pytest.approx(margin_of(1000, 1e4, 1e7), abs=0.3)
    assert first["pm_load_ua"] == second["pm_load_ua"] == 0


def test_missing_load_file_fails(tmp_path):
    fill(tmp_path, [two_pole(1000, 1e4, 1e7)] * len(LOADS))
    (tmp_path / "loop_75u.txt").unlink()
    assert run(tmp_path).returncode != 0


def test_missing_start_fails(tmp_path):
    fill(tmp_path, [two_pole(1000, 1e4, 1e7)] * len(LOADS))
    (tmp_path / "start.txt").unlink()
    assert run(tmp_path).returncode != 0


def test_garbled_load_file_fails(tmp_path):
    fill(tmp_path, [two_pole(1000, 1e4, 1e7)] * len(LOADS))
    shutil.copy(CASES / "short_row.txt", tmp_path / "loop_50u.txt")
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("loads", [("0",), ("0", "0"), ("0", "50"), ("0", "fifty")])
def test_bad_load_list_fails(tmp_path, loads):
    fill(tmp_path, [two_pole(1000, 1e4, 1e7)] * 2, loads=("0", "50u"))
    assert run(tmp_path, loads).returncode != 0
