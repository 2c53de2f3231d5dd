#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import json
import math
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches" / "screen"))
from screen import NO_FAILURE, ScreenError, parse_model_output  # noqa: E402
from taps import LogError, parse_log  # noqa: E402

COLUMNS = 16
WAVE_CORNERS = ("tt", "ss_cold")
WAVE_NAMES = ("time_s", "rbl", "cref", "q0")
PAUSES_US = (0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
DPI = 90


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text}")
    return value


def origin(run_folder):
    """What a run simulated, from the netlist that signoff put in its folder."""
    text = read_text(pathlib.Path(run_folder) / "cells.spice")
    if re.search(r"^\* \w+, extracted by Magic", text, re.MULTILINE):
        return "extracted columns"
    return "schematic"


def read_values(path):
    """Rows of values.csv as [{row, where, value, unit, netlist}]."""
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise PlotError(f"{path}: header is {header}, not {VALUES_HEADER}")
    rows = []
    for index, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path} line {index}: {len(fields)} fields")
        row = dict(zip(VALUES_HEADER, fields))
        if row["value"] not in ("", "none"):
            row["value"] = number(row["value"], f"{path} line {index}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def corners_of(values, row_name):
    """Corners of a row in values.csv, in the order they appear."""
    corners = []
    for row in values:
        if row["row"] == row_name:
            corner = row["where"].split()[0]
            if corner not in corners:
                corners.append(corner)
    if not corners:
        raise PlotError(f"values.csv has no row {row_name}")
    return corners


def read_waves(path):
    """Columns of array_rw's waves.txt: time, RBL, CREF and Q of column 0."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != list(WAVE_NAMES):
        raise PlotError(f"{path}: header is not {' '.join(WAVE_NAMES)}")
    waves = {name: [] for name in WAVE_NAMES}
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(WAVE_NAMES):
            raise PlotError(f"{path} line {index}: {len(fields)} fields")
        for name, text in zip(WAVE_NAMES, fields):
            waves[name].append(number(text, f"{path} line {index}"))
    time = waves["time_s"]
    if len(time) < 10:
        raise PlotError(f"{path}: only {len(time)} points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PlotError(f"{path}: time does not rise")
    return waves


def read_figures(path):
    """name = number lines of a post log."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise PlotError(f"{path}: unreadable line: {line}")
        found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return found


def read_margins(path):
    """Every column's read margin and half-margins, in mV, from a margin run's post.log."""
    found = read_figures(path)
    result = {}
    for name in ("margin_mv", "half0_mv", "half1_mv"):
        missing = [c for c in range(COLUMNS) if f"{name}_c{c}" not in found]
        if missing:
            raise PlotError(f"{path}: no {name}_c{missing[0]}")
        result[name] = [found[f"{name}_c{c}"] for c in range(COLUMNS)]
    return result


def read_taps(run_folder):
    try:
        return parse_log(read_text(pathlib.Path(run_folder) / "run.log"))
    except LogError as error:
        raise PlotError(f"{run_folder}/run.log: {error}") from None


def read_model_output(text, where):
    """Each column's (fail_above, fail_below) from the model's screen output."""
    try:
        return parse_model_output(text)
    except ScreenError as error:
        raise PlotError(f"{where}: {error}") from None


def read_screen_record(path):
    """The transistor run's pause (us) and each column's failing taps from doc/screen-run.md."""
    text = read_text(path)
    pause = re.search(r"^\| pause \| (\d+) clocks, ([0-9.]+) us \|$", text, re.MULTILINE)
    if not pause:
        raise PlotError(f"{path}: no pause row")
    table = re.search(r"^\| column \| fail_above, transistors \| fail_below, transistors \|.*\n\|[-|]+\|\n"
                      r"((?:\|.*\|\n?)*)", text, re.MULTILINE)
    if not table:
        raise PlotError(f"{path}: no table of failing taps")
    columns = {}
    for line in table.group(1).splitlines():
        match = re.match(r"^\| (\d+) \| (\w+) \| (\w+) \|", line)
        if not match:
            raise PlotError(f"{path}: unreadable row: {line}")
        column = int(match.group(1))
        if column in columns:
            raise PlotError(f"{path}: column {column} twice")
        taps = []
        for cell in match.group(2, 3):
            if cell == "none":
                taps.append(NO_FAILURE)
            elif cell.isdigit() and int(cell) < NO_FAILURE:
                taps.append(int(cell))
            else:
                raise PlotError(f"{path}: column {column} has tap '{cell}'")
        columns[column] = tuple(taps)
    if sorted(columns) != list(range(COLUMNS)):
        raise PlotError(f"{path}: the table does not hold columns 0 to 15")
    return number(pause.group(2), f"{path}: pause"), columns


def run_model(module, params, pause_us):
    command = [sys.executable, "-m", module, "--params", str(params), "--pause-us", f"{pause_us:g}",
               "--tap-low", "0", "--tap-high", "15", "--passes", "0,1,2,3"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command[1:])} exited {result.returncode}: {result.stderr.strip()[-300:]}")
    return read_model_output(result.stdout, f"{module} at {pause_us:g} us")


def model_curve(module, params, pauses=PAUSES_US):
    """The worst column's failing taps at each pause, from the model's parameters for one corner."""
    try:
        json.loads(read_text(params))
    except json.JSONDecodeError as error:
        raise PlotError(f"{params}: {error}") from None
    return [worst(run_model(module, params, pause)) for pause in pauses]


def worst(columns):
    """Lowest failing tap above K_PIN and highest below it over the columns (16: none)."""
    above = min(value[0] for value in columns.values())
    below = [value[1] for value in columns.values() if value[1] != NO_FAILURE]
    return above, max(below) if below else NO_FAILURE


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"wrote {path} ({pathlib.Path(path).stat().st_size // 1024} kB)")


RUN_NAME = []


def label(folder):
    """A run folder's path from the build folder on, as CI writes it, and the run's name if given."""
    parts = pathlib.Path(folder).resolve().parts
    path = str(folder)
    if "build" in parts:
        path = "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
    return ", ".join([path] + RUN_NAME)


def plot_waves(spec, out):
    """RBL and CREF of column 0 through a read of a 1 and of a 0, at tt and ss_cold."""
    figure, axes = plt.subplots(1, len(WAVE_CORNERS), figsize=(8, 3.2), sharey=True)
    sources = set()
    for axis, corner in zip(axes, WAVE_CORNERS):
        folder = spec / "array_rw" / corner
        waves = read_waves(folder / "waves.txt")
        sources.add(origin(folder))
        start = waves["time_s"][0]
        time = [(t - start) * 1e9 for t in waves["time_s"]]
        axis.plot(time, waves["rbl"], label="RBL")
        axis.plot(time, waves["cref"], label="CREF")
        axis.plot(time, waves["q0"], label="Q0", linewidth=0.8, color="0.5")
        axis.set_title(f"{corner}: reads a 1 (row 0), then a 0 (row 1)", fontsize=9)
        axis.set_xlabel("time from the first read's start (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="lower left")
    figure.suptitle(f"Column 0 in array_rw, {' and '.join(sorted(sources))}\n({label(spec / 'array_rw')})",
                    fontsize=9)
    save(figure, out / "read_waves.png")


def plot_screen(spec, out, values, record, module):
    """The model's failing taps against the pause at each corner, with the transistor run's points."""
    corners = corners_of(values, "checkerboard")
    figure, axis = plt.subplots(figsize=(8, 4))
    for index, corner in enumerate(corners):
        params = spec / "model" / corner / "model_params.json"
        curve = model_curve(module, params)
        color = f"C{index}"
        for side, style in ((0, "-"), (1, "--")):
            axis.plot(PAUSES_US, [point[side] for point in curve], style, color=color, marker=".",
                      label=f"{corner}, {'above' if side == 0 else 'below'} K_PIN")
    pause, columns = read_screen_record(record)
    for side, marker in ((0, "^"), (1, "v")):
        axis.plot([pause] * COLUMNS, [columns[c][side] for c in range(COLUMNS)], marker, color="k",
                  markersize=7, fillstyle="none", linestyle="none",
                  label=f"transistors, tt, {'above' if side == 0 else 'below'}")
    axis.set_xscale("log")
    axis.set_yticks(range(0, 17, 2), [str(k) for k in range(0, 16, 2)] + ["none"])
    axis.set_xlabel("pause (us)")
    axis.set_ylabel("failing tap, worst column")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, bbox_to_anchor=(1.01, 1), loc="upper left")
    commit = re.search(r"^\| commit \| `(\S+)` \|$", read_text(record), re.MULTILINE)
    axis.set_title(f"Failing tap against the pause. Lines: the model ({label(spec / 'model')})\n"
                   f"Points: extracted columns, tt ({record.name}{', commit ' + commit.group(1) if commit else ''})",
                   fontsize=8)
    save(figure, out / "screen_taps.png")


def plot_taps(spec, out, values):
    """VREF at the sixteen codes, at each corner."""
    corners = corners_of(values, "tap_steps")
    figure, (levels, errors) = plt.subplots(1, 2, figsize=(8, 3.2))
    sources = set()
    for corner in corners:
        folder = spec / "taps" / corner
        vdd, vref = read_taps(folder)
        sources.add(origin(folder))
        codes = range(len(vref))
        levels.plot(codes, [v / vdd for v in vref], marker=".", label=corner)
        errors.plot(codes, [(v - (0.5 + 0.03 * k) * vdd) * 1000 for k, v in zip(codes, vref)], marker=".",
                    label=corner)
    levels.plot(range(16), [0.5 + 0.03 * k for k in range(16)], color="k", linewidth=0.6, label="ideal")
    for axis in (levels, errors):
        axis.set_xticks(range(0, 16, 3))
    levels.set_xlabel("TAP code")
    levels.set_ylabel("VREF / VDD")
    errors.set_xlabel("TAP code")
    errors.set_ylabel("VREF - (0.50 + 0.03 k) VDD (mV)")
    for axis in (levels, errors):
        axis.grid(alpha=0.3)
    levels.legend(fontsize=7)
    figure.suptitle(f"Reference taps, {' and '.join(sorted(sources))}\n({label(spec / 'taps')})", fontsize=9)
    save(figure, out / "tap_levels.png")


def plot_margins(spec, out, values):
    """Read margin and half-margins of every column over the samples, at each corner."""
    corners = corners_of(values, "read_margin")
    figure, axis = plt.subplots(figsize=(7, 3.8))
    sources = set()
    for index, corner in enumerate(corners):
        samples = sorted(spec.glob(f"margin/{corner}_sample_*"))
        if not samples:
            raise PlotError(f"no margin run folders for {corner} in {spec / 'margin'}")
        listed = [row for row in values if row["row"] == "read_margin" and row["where"].split()[0] == corner]
        if len(listed) != len(samples):
            raise PlotError(f"{corner}: {len(samples)} margin run folders, {len(listed)} read_margin rows")
        spread = {"margin_mv": [], "half0_mv": [], "half1_mv": []}
        for folder in samples:
            sources.add(origin(folder))
            margins = read_margins(folder / "post.log")
            for name in spread:
                spread[name] += margins[name]
        # the worst column of every sample must be what values.csv holds
        if not math.isclose(min(spread["margin_mv"]), min(row["value"] for row in listed), rel_tol=1e-3):
            raise PlotError(f"{corner}: worst margin {min(spread['margin_mv']):.1f} mV in the run folders, "
                            f"{min(row['value'] for row in listed):.1f} mV in values.csv")
        for offset, (name, color) in zip((-0.25, 0, 0.25), (("half0_mv", "C0"), ("margin_mv", "C3"),
                                                            ("half1_mv", "C2"))):
            axis.boxplot(spread[name], positions=[index + offset], widths=0.2, whis=(0, 100),
                         boxprops={"color": color}, medianprops={"color": color},
                         whiskerprops={"color": color}, capprops={"color": color})
        count = len(spread["margin_mv"])
    axis.axhline(100, color="k", linewidth=0.6, linestyle=":")
    for name, color in (("half-margin 0", "C0"), ("read margin", "C3"), ("half-margin 1", "C2")):
        axis.plot([], [], color=color, label=name)
    axis.plot([], [], color="k", linewidth=0.6, linestyle=":", label="100 mV")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("mV")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=7, ncol=4, loc="upper center")
    axis.set_title(f"Margins at K_PIN, {count} column reads a corner (samples x 16 columns), range and "
                   f"quartiles,\n{' and '.join(sorted(sources))} ({label(spec / 'margin')})", fontsize=9)
    save(figure, out / "margin_spread.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="signoff's spec folder: values.csv and the run folders")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--screen-record", type=pathlib.Path, default=ROOT / "doc" / "screen-run.md")
    parser.add_argument("--model-module", default="model.screen")
    parser.add_argument("--only", help="plots to make, with commas: waves, screen, taps, margins")
    parser.add_argument("--run", help="name of the run that wrote the folder, for the titles (CI 8cf193c)")
    args = parser.parse_args()
    if args.run:
        RUN_NAME.append(args.run)

    chosen = set(args.only.split(",")) if args.only else {"waves", "screen", "taps", "margins"}
    failed = []
    try:
        values = read_values(args.spec / "values.csv")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    plots = {"waves": lambda: plot_waves(args.spec, args.out),
             "screen": lambda: plot_screen(args.spec, args.out, values, args.screen_record, args.model_module),
             "taps": lambda: plot_taps(args.spec, args.out, values),
             "margins": lambda: plot_margins(args.spec, args.out, values)}
    unknown = chosen - set(plots)
    if unknown:
        print(f"plots: no plot named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    for name, make in plots.items():
        if name not in chosen:
            continue
        say(f"{name} from {args.spec}")
        try:
            make()
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
