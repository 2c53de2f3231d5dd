#!/usr/bin/env python3
"""Crossings table: every row of the crossings configuration at every crossing, judged, as Markdown.

Usage: crossings_table.py CONFIG OUTPUT RUN_NAME FOLDER [FOLDER ...]
Each FOLDER is the --out folder of one `signoff sim` of CONFIG; its spec/values.csv holds the figures.
RUN_NAME says which command made the runs, on which commit and when.
Each figure's netlist is named from its run's cells.spice: the cells that signoff marks there as
extracted, or "schematic" where none is.
The table is written even when rows fail; the exit status is 1 when any row failed or has no figure.
"""
import csv
import math
import pathlib
import re
import sys
import tomllib

LIMIT_MARK = "; limit: "
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# blocks of the benches that are not named after one
BLOCKS = {
    "cell": "gc2t",
    "taps": "decoder4, ref_ladder, tap_mux",
    "column_caps": "ref_sample (in the column)",
    "array_rw": "kiskadee (whole macro)",
}


# signoff's first line for a cell it extracted, in the cells.spice of a run
EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.MULTILINE)


class InputError(Exception):
    pass


def load_config(path):
    """Corner names in order, rows with their limits, and the drawn cells with their parasitics."""
    try:
        config = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None

    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise InputError(f"{path}: no corners")

    blocks = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        deck = pathlib.PurePosixPath(bench.get("deck", ""))
        if name in BLOCKS:
            blocks[name] = BLOCKS[name]
        elif deck.parent.name == "blocks":
            blocks[name] = deck.stem
        else:
            raise InputError(f"{path}: bench {name} names no block")

    rows = []
    for spec in config.get("spec", []):
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        if bench not in blocks:
            raise InputError(f"{path}: row {name} reads bench {bench}, which is not in the file")
        if "min" not in spec and "max" not in spec:
            raise InputError(f"{path}: row {name} has no limit")
        about = spec.get("about", "")
        if LIMIT_MARK not in about:
            raise InputError(f"{path}: row {name} does not say where its limit comes from")
        rows.append({
            "name": name,
            "bench": bench,
            "block": blocks[bench],
            "figure": spec["figure"].split(".", 1)[1],
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "source": about.split(LIMIT_MARK, 1)[1].strip(),
        })
    if not rows:
        raise InputError(f"{path}: no rows")

    drawn = {cell["name"]: cell.get("parasitics", "")
             for cell in config.get("cell", []) if "layout" in cell}
    return corners, rows, drawn


def netlist_text(netlist, run, drawn):
    """Words for the netlist of one run: the cells extracted in its cells.spice, or schematic.

    signoff writes "schematic" for a run that mixes an extracted cell with schematic ones, so the
    run's own cells decide.
    """
    if netlist not in ("schematic", "configured"):
        raise InputError(f"{run}: netlist kind '{netlist}' is neither schematic nor configured")
    cells = pathlib.Path(run) / "cells.spice"
    if not cells.is_file():
        raise InputError(f"{cells} is missing, so the netlist of the run cannot be named")
    names = EXTRACTED.findall(cells.read_text())
    if not names:
        return "schematic"
    words = []
    for name in names:
        if name not in drawn:
            raise InputError(f"{cells}: {name} is extracted, but the configuration draws no {name}")
        words.append(f"extracted {name} ({drawn[name]} parasitics)" if drawn[name] else f"extracted {name}")
    return ", ".join(words) + ", any other block schematic"


def read_values(folder):
    """{(row, where): [values]} from a run folder's spec/values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise InputError(f"{path}: header is {header}, expected {COLUMNS}")
        for number, record in enumerate(reader, 2):
            if len(record) != len(COLUMNS):
                raise InputError(f"{path} line {number}: {len(record)} fields")
            try:
                value = float(record[2])
            except ValueError:
                raise InputError(f"{path} line {number}: no number in '{record[2]}'") from None
            if not math.isfinite(value):
                raise InputError(f"{path} line {number}: value is {record[2]}")
            values.setdefault((record[0], record[1]), []).append((value, record[4], str(folder)))
    return values


def slack(row, value):
    """How far a value lies inside the row's limits, in the row's unit; negative when it misses."""
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, found):
    """The entry of least slack; the first of equals."""
    return min(found, key=lambda entry: slack(row, entry[0]))


def judge(corners, rows, values, drawn):
    """One entry a row and a crossing: value, netlist and folder of the worst run, or None."""
    entries = []
    for row in rows:
        for corner in corners:
            found = values.get((row["name"], corner))
            if not found:
                entries.append({"row": row, "corner": corner, "value": None})
                continue
            runs = []
            for value, netlist, folder in found:
                run = f"{folder}/spec/{row['bench']}/{corner}"
                runs.append((value, run, netlist_text(netlist, run, drawn)))
            value, run, netlist = worst(row, runs)
            entries.append({"row": row, "corner": corner, "value": value, "run": run, "netlist": netlist,
                            "passed": slack(row, value) >= 0})
    return entries


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if row["min"] is not None:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def markdown(corners, rows, entries, run_name):
    """The document: crossings, every entry, then the worst crossing of each row."""
    failed = [entry for entry in entries if entry["value"] is None or not entry["passed"]]
    lines = [
        "# Crossings",
        "",
        "Generated by `scripts/crossings_table.py` from the runs of `make crossings`; edit the script or",
        "`benches/crossings/crossings.toml`, not this file.",
        "",
        "Each block's shortest bench and the whole macro's checkerboard ran once at each crossing of the",
        "supply and temperature ranges that the five sign-off corners leave out.",
        "",
        f"Run: {run_name}.",
        "",
        "The run column names each figure's netlist and the folder of the run that made it: \"schematic\",",
        "or the extracted cells with the schematic of every other block. Block benches keep their",
        "estimated wire loads. A row passes where its figure is within its limit; a crossing with no",
        "figure fails.",
        "",
        f"{len(entries) - len(failed)} of {len(entries)} entries pass; {len(failed)} fail.",
        "",
        "| block | bench | crossing | figure | value | limit (from) | result | run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        row = entry["row"]
        limit = f"{limit_text(row)} ({row['source']})"
        if entry["value"] is None:
            value, result, run = "none", "fail: no figure", "not run or voided"
        else:
            unit = f" {row['unit']}" if row["unit"] else ""
            value = f"{number(entry['value'])}{unit}"
            result = "pass" if entry["passed"] else "fail"
            run = f"{entry['netlist']}, `{entry['run']}`"
        lines.append(f"| {row['block']} | {row['bench']} | {entry['corner']} | {row['figure']} | {value} "
                     f"| {limit} | {result} | {run} |")

    lines += ["", "## Worst crossing of each row", "",
              "| row | figure | worst value | at | limit | result |", "|---|---|---|---|---|---|"]
    for row in rows:
        mine = [entry for entry in entries if entry["row"] is row]
        missing = [entry["corner"] for entry in mine if entry["value"] is None]
        measured = [entry for entry in mine if entry["value"] is not None]
        if measured:
            least = min(measured, key=lambda entry: slack(row, entry["value"]))
            unit = f" {row['unit']}" if row["unit"] else ""
            value, where = f"{number(least['value'])}{unit}", least["corner"]
            result = "pass" if least["passed"] and not missing else "fail"
        else:
            value, where, result = "none", "", "fail"
        if missing:
            result += f" (no figure at {', '.join(missing)})"
        lines.append(f"| {row['name']} | {row['bench']}.{row['figure']} | {value} | {where} "
                     f"| {limit_text(row)} | {result} |")
    return "\n".join(lines) + "\n", failed


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    config, output, run_name, folders = argv[0], argv[1], argv[2], argv[3:]
    try:
        corners, rows, drawn = load_config(config)
        print(f"crossings: {len(rows)} rows at {len(corners)} crossings from {config}")
        values = {}
        for folder in folders:
            for key, found in read_values(folder).items():
                values.setdefault(key, []).extend(found)
            print(f"crossings: read {folder}/spec/values.csv")
        known_rows = {row["name"] for row in rows}
        for name, where in values:
            if name not in known_rows or where not in corners:
                raise InputError(f"a run holds row {name} at {where}, which {config} does not have")
        entries = judge(corners, rows, values, drawn)
    except InputError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    text, failed = markdown(corners, rows, entries, run_name)
    pathlib.Path(output).write_text(text)
    print(f"crossings: wrote {output}, {len(failed)} entries fail")
    for entry in failed:
        print(f"crossings: fail {entry['row']['name']} at {entry['corner']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
