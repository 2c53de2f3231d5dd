#!/usr/bin/env python3
"""Table of the read_ones bench's mismatch samples from a signoff sim run folder, as Markdown.

Usage: ones_sweep.py RUN_FOLDER/spec/read_ones OUTPUT.md "how the runs were made"
"""
import math
import pathlib
import re
import sys

RUN = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
FIGURES = ("bit_errors", "one_window_mv", "vrl_strobe_max_v")


def read_post(path):
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            try:
                values[name] = float(value)
            except ValueError:
                values[name] = math.nan
            if not math.isfinite(values[name]):
                raise SystemExit(f"ones_sweep: {path}: {name} is not a number: {value}")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"ones_sweep: {path} has no {missing[0]}")
    return values


def samples(folder):
    """{corner: {sample: figures}} from every FOLDER/CORNER_sample_N/post.log."""
    found = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = RUN.match(run.name)
        if not match:
            continue
        post = run / "post.log"
        if not post.is_file():
            raise SystemExit(f"ones_sweep: {post} is missing")
        found.setdefault(match["corner"], {})[int(match["sample"])] = read_post(post)
    if not found:
        raise SystemExit(f"ones_sweep: no mismatch samples under {folder}")
    return found


def table(found):
    lines = ["| corner | samples | samples with wrong bits | wrong bits | worst CREF - RBL(1) | highest read level "
             "at the strobe |", "|---|---|---|---|---|---|"]
    for corner, runs in sorted(found.items()):
        wrong = [sample for sample, values in runs.items() if values["bit_errors"] > 0]
        worst = min(runs, key=lambda sample: runs[sample]["one_window_mv"])
        highest = max(runs, key=lambda sample: runs[sample]["vrl_strobe_max_v"])
        lines.append(f"| {corner} | {len(runs)} | {len(wrong)}{' (' + ', '.join(map(str, sorted(wrong))) + ')' if wrong else ''} "
                     f"| {sum(int(values['bit_errors']) for values in runs.values())} "
                     f"| {runs[worst]['one_window_mv']:.1f} mV (sample {worst}) "
                     f"| {runs[highest]['vrl_strobe_max_v']:.4f} V (sample {highest}) |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    folder, output, how = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    text = ["# Reads of 1 under mismatch", "",
            "Every row of sixteen 1s written over 0s and read back with D at 0 and the other rows at 1, through "
            "the whole macro on the extracted columns (bench read_ones), in each fixed-seed mismatch sample. "
            "CREF - RBL(1) is taken at SAE's edge at the pin, worst of the 256 cells.", "",
            f"Made by {how}.", "", table(samples(folder)), ""]
    output.write_text("\n".join(text))
    print(f"ones_sweep: wrote {output}")


if __name__ == "__main__":
    main()
