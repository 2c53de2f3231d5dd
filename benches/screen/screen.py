#!/usr/bin/env python3
"""Screen on transistors"""
import argparse
import concurrent.futures
import datetime
import hashlib
import json
import os
import pathlib
import re
import shlex
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from stimulus import COLUMNS, INPUT_PINS, read_timing  # noqa: E402

WRAPPER = ROOT / "benches" / "screen" / "screen_top.sv"
SEQUENCER = ROOT / "logic" / "kiskadee_screen.sv"
CLOCK = 4e-9
START_CYCLE = 8
MIN_PAUSE = 128
END_HOLD = 128
NO_FAILURE = 16
PASSES = {0: "checkerboard, D = 0x0000", 1: "checkerboard, D = 0xFFFF", 2: "inverse, D = 0x0000",
          3: "inverse, D = 0xFFFF"}
# sequencer's clock-to-output delay and the bridges' decision delay: short beside the pin edges
OUTPUT_DELAY = 300e-12
BRIDGE_DELAY = 10e-12
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

COLUMN_LINE = re.compile(r"^screen column (\S+) fail_above (\S+) fail_below (\S+)\s*$")
READ_LINE = re.compile(r"^screen read tap (\S+) row (\S+) d (\S+) q (\S+)(?: given (\S+) undecided (\S+))? "
                       r"at (\S+) ps\s*$")
DONE_LINE = re.compile(r"^screen done at (\S+) ps\s*$")
MODEL_LINE = re.compile(r"^column (\d+) above (\S+) below (\S+)\s*$")
# ngspice's report of the stop at done, which lands inside a buffered line when both streams share a file
STOP_REPORT = re.compile(r"\d+ : condition met: stop +when [^\n]*\n(doAnalyses: [^\n]*\n\n)?"
                         r"tran simulation interrupted\n")


class ScreenError(Exception):
    pass


def say(text):
    # one write a line, so that the runs' threads do not interleave their lines
    sys.stdout.write(f"screen: {text}\n")
    sys.stdout.flush()


def bus(prefix, width):
    """Node names of a bus, most significant bit first as d_cosim maps a Verilog vector."""
    return [f"{prefix}{bit}" for bit in reversed(range(width))]


def sequencer_outputs():
    """The wrapper's outputs in its port order: the macro's input pins, then busy and done."""
    return ["WE"] + bus("WA", 4) + bus("D", COLUMNS) + ["RE"] + bus("RA", 4) + ["PRE", "SAE"] + bus("TAP", 4)


def tap_order(low, high, k_pin):
    """Taps visited outward from K_PIN within [low, high]."""
    order = [k_pin]
    for distance in range(1, 16):
        order += [tap for tap in (k_pin + distance, k_pin - distance) if 0 <= tap <= 15]
    return [tap for tap in order if low <= tap <= high]


def clocks_needed(pause, taps, passes):
    """Upper bound of the screen's length in clocks, from start to done."""
    per_tap = 1 + 16 * 5 + pause + 2 + 16 * 5 + 1
    return START_CYCLE + 4 + 64 + len(taps) * len(passes) * per_tap + END_HOLD + 16


def deck(netlist, vvp, stop):
    """The transistor run's deck: macro on the extracted columns, sequencer in d_cosim, bridges at the pins."""
    outputs = sequencer_outputs()
    if sorted(outputs) != sorted(INPUT_PINS):
        raise ScreenError("the wrapper's outputs are not the macro's input pins")
    lines = ["* screen: the retention-screen sequencer drives the macro through d_cosim",
             f".include {netlist / 'header.spice'}", f".include {netlist / 'cells.spice'}",
             f".include {ROOT / 'benches' / 'timing.spice'}",
             f".include {ROOT / 'cells' / 'array.spice'}", f".include {ROOT / 'cells' / 'kiskadee.spice'}",
             "", "* supply", "vdd vdd 0 {vdd}",
             "", "* sequencer clock, 250 MHz",
             f"Vclock clock 0 PULSE(0 {{vdd}} 0 {{t_edge}} {{t_edge}} {CLOCK / 2 * 1e9:g}n {CLOCK * 1e9:g}n)",
             "aclock [clock] [clock_logic] clock_bridge",
             "", "* sequencer, in Icarus",
             f"asequencer [clock_logic {' '.join(f'{name.lower()}_logic' for name in bus('Q', COLUMNS))}] "
             f"[{' '.join(f'{name.lower()}_logic' for name in outputs)} busy_logic done_logic] sequencer",
             f'.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay={OUTPUT_DELAY:g}',
             "", "* pins: each output bridged with the pins' edge, then through the pin source impedance",
             f"apins [{' '.join(f'{name.lower()}_logic' for name in outputs)}] "
             f"[{' '.join(f'drive_{name.lower()}' for name in outputs)}] pin_bridge"]
    lines += [f"Rpin_{name.lower()} drive_{name.lower()} {name.lower()} {{r_pin}}" for name in outputs]
    lines += ["adone [done_logic] [done_level] done_bridge",
              "Rdone done_level 0 1meg",
              "", "* macro, its Q loads, and Q back into the sequencer",
              "Xdut vdd 0 " + " ".join(name.lower() for name in INPUT_PINS) + " "
              + " ".join(f"q{c}" for c in range(COLUMNS)) + " kiskadee"]
    lines += [f"Cq{c} q{c} 0 {{c_q}}" for c in range(COLUMNS)]
    lines += [f"aq [{' '.join(name.lower() for name in bus('Q', COLUMNS))}] "
              f"[{' '.join(f'{name.lower()}_logic' for name in bus('Q', COLUMNS))}] q_bridge"]
    # Q between 20 and 80 % of VDD reaches the wrapper as unknown; the wrapper gives the sequencer the
    # wrong bit and logs the bit as undecided
    lines += ["", "* bridges",
              f".model clock_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:g} "
              f"fall_delay={BRIDGE_DELAY:g}",
              f".model q_bridge adc_bridge in_low={{0.2*vdd}} in_high={{0.8*vdd}} rise_delay={BRIDGE_DELAY:g} "
              f"fall_delay={BRIDGE_DELAY:g}",
              ".model pin_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={t_edge} "
              "t_fall={t_edge}",
              ".model done_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={t_edge} t_fall={t_edge}",
              "", "* simulation, with the macro benches' step",
              ".options klu", ".save v(vdd) v(done_level) v(xdut.vref)",
              ".control", "stop when v(done_level) > 0.75", f"tran 0.5n {stop * 1e9:.1f}n",
              "rusage everything", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compile_sequencer(folder, sources, pause, low, high, passes):
    enable = sum(1 << p for p in passes)
    vvp = folder / "screen.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "screen_top",
               f"-Pscreen_top.PAUSE_CYCLES={pause}", f"-Pscreen_top.TAP_LOW={low}",
               f"-Pscreen_top.TAP_HIGH={high}", f"-Pscreen_top.PASS_ENABLE={enable}",
               f"-Pscreen_top.START_CYCLE={START_CYCLE}", str(WRAPPER)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ScreenError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def run_ngspice(folder):
    """Run the folder's deck; return (exit status, CPU seconds of ngspice and its Icarus)."""
    with open(folder / "screen.log", "w") as log, open(folder / "screen.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "screen.sp"], cwd=folder, stdout=log, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def code(text, what):
    try:
        value = int(text)
    except ValueError:
        raise ScreenError(f"{what}: '{text}' is not a tap code") from None
    if not 0 <= value <= NO_FAILURE:
        raise ScreenError(f"{what}: {value} is out of range")
    return value


def read_log(text):
    """Return ({column: (fail_above, fail_below)}, [reads], done time in s) from a run's log."""
    columns, reads, done = {}, [], None
    for line in STOP_REPORT.sub("", text).splitlines():
        if not line.startswith("screen "):
            continue
        match = COLUMN_LINE.match(line)
        if match:
            column = code(match.group(1), "column")
            if column >= COLUMNS or column in columns:
                raise ScreenError(f"column {column} out of range or printed twice")
            columns[column] = (code(match.group(2), f"column {column} fail_above"),
                               code(match.group(3), f"column {column} fail_below"))
            continue
        match = READ_LINE.match(line)
        if match:
            tap, row, data, q, given, undecided, time = match.groups()
            if not re.fullmatch(r"[0-9a-fA-F]{4}", data):
                raise ScreenError(f"read with D {data}: {line}")
            read = {"tap": code(tap, "tap"), "row": code(row, "row"), "d": int(data, 16), "q": q.lower(),
                    "time": int(time) * 1e-12}
            # a wrapper that gives the sequencer only decided bits logs what it gave and which were undecided
            if given is not None:
                if not re.fullmatch(r"[0-9a-fA-F]{4}", given) or not re.fullmatch(r"[0-9a-fA-F]{4}", undecided):
                    raise ScreenError(f"read with given Q {given} and undecided bits {undecided}: {line}")
                read["given"], read["undecided"] = int(given, 16), int(undecided, 16)
            reads.append(read)
            continue
        match = DONE_LINE.match(line)
        if match and done is None:
            done = int(match.group(1)) * 1e-12
            continue
        raise ScreenError(f"unreadable line: {line}")
    if done is None:
        raise ScreenError("the screen never finished (no 'screen done')")
    missing = [c for c in range(COLUMNS) if c not in columns]
    if missing:
        raise ScreenError(f"no result for column {missing[0]}")
    return columns, reads, done


def combine(results):
    """Each column's lowest failing tap at or above K_PIN and highest at or below it, over the passes."""
    combined = {}
    for column in range(COLUMNS):
        above = min(result[column][0] for result in results)
        below_taps = [result[column][1] for result in results if result[column][1] != NO_FAILURE]
        combined[column] = (above, max(below_taps) if below_taps else NO_FAILURE)
    return combined


def expected(pass_index, row):
    word = 0x5555 if row % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if pass_index >= 2 else word


def read_failures(pass_index, reads):
    """Failed and undecided bits of a pass's reads: [(tap, row, column, 'fail' or 'unknown')].

    Where the log names the undecided bits, each must have reached the sequencer as the wrong bit;
    otherwise a digit of Q that is not a hex digit leaves its four columns undecided."""
    found = []
    for read in reads:
        want = expected(pass_index, read["row"])
        if "undecided" in read:
            for column in range(COLUMNS):
                given = read["given"] >> column & 1
                if read["undecided"] >> column & 1:
                    if given == want >> column & 1:
                        raise ScreenError(f"read of row {read['row']} at tap {read['tap']}: column {column} "
                                          "was undecided but reached the sequencer as the data written")
                    found.append((read["tap"], read["row"], column, "unknown"))
                elif given != want >> column & 1:
                    found.append((read["tap"], read["row"], column, "fail"))
            continue
        q = read["q"]
        if not re.fullmatch(r"[0-9a-fx]{4}", q):
            raise ScreenError(f"read of row {read['row']} at tap {read['tap']}: Q is '{q}'")
        for column in range(COLUMNS):
            digit = q[3 - column // 4]
            if digit == "x":
                found.append((read["tap"], read["row"], column, "unknown"))
            elif (int(digit, 16) >> (column % 4) & 1) != (want >> column & 1):
                found.append((read["tap"], read["row"], column, "fail"))
    return found


def model_prediction(params, pause_us, low, high, passes):
    """Run the model's screen prediction; return ({column: (above, below)}, command) or (None, reason)."""
    command = [sys.executable, "-m", "model.screen", "--params", str(params), "--pause-us", f"{pause_us:g}",
               "--tap-low", str(low), "--tap-high", str(high), "--passes", ",".join(str(p) for p in passes)]
    if not params.is_file():
        return None, f"{params} is missing"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return None, f"`{' '.join(command[1:]).replace(f'{ROOT}/', '')}` exited {result.returncode}: " \
            f"{result.stderr.strip()[-300:]}"
    shown = "python3 " + " ".join(command[1:]).replace(f"{ROOT}/", "")
    try:
        return parse_model_output(result.stdout), f"`{shown}`"
    except ScreenError as error:
        return None, f"`{shown}`: {error}"


def parse_model_output(text):
    """Each column's (fail_above, fail_below) from the model's "column C above A below B" lines."""
    found = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line)
        if not match:
            raise ScreenError(f"unreadable model line: {line}")
        column = code(match.group(1), "model column")
        if column >= COLUMNS or column in found:
            raise ScreenError(f"the model printed column {column} twice or out of range")
        found[column] = (code(match.group(2), f"model column {column} above"),
                         code(match.group(3), f"model column {column} below"))
    missing = [c for c in range(COLUMNS) if c not in found]
    if missing:
        raise ScreenError(f"the model printed no column {missing[0]}")
    return found


def spans(numbers):
    """Numbers as ranges: 0 to 3, 6, 9 to 15."""
    numbers, parts = sorted(numbers), []
    while numbers:
        first = last = numbers.pop(0)
        while numbers and numbers[0] == last + 1:
            last = numbers.pop(0)
        parts.append(str(first) if first == last else f"{first} to {last}")
    return ", ".join(parts)


def show(value):
    return "none" if value == NO_FAILURE else str(value)


def record(path, facts, combined, model, model_note, failures, undecided):
    """Write the run's record: settings, the table beside the model, and the disagreements."""
    lines = ["# Retention screen on transistors", "",
             "This page is written by `benches/screen/screen.py` (`make screen-transistor`). The sequencer "
             "`logic/kiskadee_screen.sv` runs in Icarus inside ngspice (d_cosim) and drives the whole macro, "
             "with the sixteen columns extracted by Magic and every other block as its schematic. Each pass is "
             "its own ngspice run. A failing tap of 16 means that the column did not fail (\"none\").", "",
             "| item | value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in facts]
    lines += ["", "## Failing taps", "",
              "You read each column's lowest failing tap at or above K_PIN and highest at or below it, over the "
              "passes run, from the transistor run and from the model for the same pause and taps.", "",
              "| column | fail_above, transistors | fail_below, transistors | fail_above, model | "
              "fail_below, model | agree |", "|---|---|---|---|---|---|"]
    disagreements = {}
    for column in range(COLUMNS):
        above, below = combined[column]
        if model is None:
            model_cells, agree = ["not run", "not run"], "not compared"
        else:
            model_cells = [show(v) for v in model[column]]
            agree = "yes" if model[column] == combined[column] else "no"
            if agree == "no":
                key = (show(above), show(below), *model_cells)
                disagreements.setdefault(key, []).append(column)
        lines.append(f"| {column} | {show(above)} | {show(below)} | {model_cells[0]} | {model_cells[1]} | {agree} |")
    lines += ["", "## Disagreements and open points", ""]
    if model is None:
        lines.append(f"The model was not compared: {model_note}.")
    elif not disagreements:
        lines.append("The model and the transistor run agree in every column.")
    for (above, below, model_above, model_below), columns in disagreements.items():
        named = f"Column {columns[0]}" if len(columns) == 1 else f"Columns {spans(columns)}"
        lines.append(f"{named}: the transistors give {above} and {below}, the model {model_above} and "
                     f"{model_below}.")
    if undecided:
        lines.append(f"{undecided} bits were read with Q between 20 and 80 % of VDD, undecided; the harness gave "
                     "each to the sequencer as the wrong bit, so each counts as a failure in the failing taps.")
    if failures:
        lines += ["", "Failed and undecided bits of each pass and tap:", "",
                  "| pass | tap | failed bits | undecided bits | rows | columns |", "|---|---|---|---|---|---|"]
        groups = {}
        for pass_index, tap, row, column, kind in failures:
            group = groups.setdefault((pass_index, tap), {"fail": 0, "unknown": 0, "rows": set(), "columns": set()})
            group[kind] += 1
            group["rows"].add(row)
            group["columns"].add(column)
        for (pass_index, tap), group in groups.items():
            lines.append(f"| {pass_index} | {tap} | {group['fail']} | {group['unknown']} | {spans(group['rows'])} | "
                         f"{spans(group['columns'])} |")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def parse_window(text, passes):
    """A tap window LOW-HIGH, with its own passes after a colon (12-15, 0-4:0,2)."""
    match = re.fullmatch(r"(\d+)-(\d+)(?::([0-9,]+))?", text)
    if not match:
        raise ScreenError(f"a tap window is LOW-HIGH or LOW-HIGH:PASSES, not '{text}'")
    low, high = int(match.group(1)), int(match.group(2))
    if match.group(3):
        passes = sorted({int(p) for p in match.group(3).split(",") if p})
    if not 0 <= low <= high <= 15 or not passes or any(p not in PASSES for p in passes):
        raise ScreenError(f"tap window '{text}': taps 0 to 15 and passes 0 to 3")
    return low, high, passes


def shown_path(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def model_origin(params):
    """The model bench's run folder that params.json names, if it names one."""
    try:
        return json.loads(params.read_text())["run"]["folder"]
    except (OSError, ValueError, KeyError, TypeError):
        return None


def describe():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def file_hash(data):
    """SHA-256 of a file's bytes, as each run folder records the sequencer's."""
    return hashlib.sha256(data).hexdigest()


def committed_sequencer_hash():
    """SHA-256 of the sequencer as committed at HEAD."""
    path = SEQUENCER.relative_to(ROOT).as_posix()
    result = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT, capture_output=True)
    if result.returncode != 0:
        raise ScreenError(f"no committed {path} at HEAD: {result.stderr.decode(errors='replace').strip()}")
    return file_hash(result.stdout)


def sequencer_hash(folders, committed):
    """The one sequencer hash that every run folder recorded, which must be the committed sequencer's."""
    hashes = {}
    for folder in folders:
        path = pathlib.Path(folder) / "sequencer.sha256"
        text = path.read_text().strip() if path.is_file() else ""
        if not re.fullmatch(r"[0-9a-f]{64}", text):
            raise ScreenError(f"{pathlib.Path(folder).name} has no sequencer hash")
        hashes.setdefault(text, []).append(pathlib.Path(folder).name)
    if not hashes:
        raise ScreenError("no run folders")
    if len(hashes) > 1:
        raise ScreenError("the runs used different sequencers: "
                          + "; ".join(f"{', '.join(names)} {value}" for value, names in hashes.items()))
    (value,) = hashes
    if value != committed:
        raise ScreenError(f"the runs' sequencer {value} is not the one committed at HEAD, {committed}")
    return value


def provenance(folders, name):
    """What each run recorded in its folder's file name, as one value or a value a run."""
    values = {}
    for folder in folders:
        path = folder / name
        values[folder.name] = path.read_text().strip() if path.is_file() else "not recorded"
    if len(set(values.values())) == 1:
        return next(iter(values.values()))
    return "; ".join(f"{run} {value}" for run, value in values.items())


def run_pass(run, args, netlist, sources):
    folder = args.out / f"taps{run['low']}-{run['high']}_pass{run['pass']}"
    name = f"taps {run['low']} to {run['high']}, pass {run['pass']}"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "screen.vvp"
    if not args.reuse:
        vvp = compile_sequencer(folder, sources, args.pause_cycles, run["low"], run["high"], [run["pass"]])
    text = deck(netlist, vvp, run["stop"])
    if args.reuse:
        # take a finished run of the same deck again, with its CPU time as it recorded it
        if not (folder / "screen.sp").is_file() or (folder / "screen.sp").read_text() != text \
                or not (folder / "cpu_seconds").is_file():
            raise ScreenError(f"{name}: no finished run of this deck in {folder} to reuse")
        cpu = float((folder / "cpu_seconds").read_text())
        say(f"{name}: reusing {folder / 'screen.log'} ({cpu:.0f} CPU seconds)")
        return folder, 0, cpu
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "screen.sp").write_text(text)
    (folder / "commit").write_text(describe() + "\n")
    (folder / "sequencer.sha256").write_text(file_hash(args.sequencer.read_bytes()) + "\n")
    say(f"{name} ({PASSES[run['pass']]}): ngspice in {folder}, up to {run['stop'] * 1e6:.3f} us")
    status, cpu = run_ngspice(folder)
    (folder / "cpu_seconds").write_text(f"{cpu:.1f}\n")
    say(f"{name}: ngspice exited {status} after {cpu:.0f} CPU seconds")
    return folder, status, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, required=True,
                        help="run folder of the model bench at tt: header.spice, cells.spice, model_params.json")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--pause-cycles", type=int, default=MIN_PAUSE)
    parser.add_argument("--taps", action="append", help="tap window LOW-HIGH[:PASSES], one run a pass (12-15)")
    parser.add_argument("--passes", default="0,1,2,3", help="passes of the windows that name none")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sequencer", type=pathlib.Path, default=SEQUENCER)
    parser.add_argument("--stop-ns", type=float, help="end every run here, for a cost estimate; no record")
    parser.add_argument("--record", type=pathlib.Path)
    parser.add_argument("--reuse", action="store_true", help="read the finished runs in --out again")
    parser.add_argument("--model-params", type=pathlib.Path, help="model_params.json, if not the netlist folder's")
    args = parser.parse_args()
    args.out = args.out.resolve()
    netlist = args.netlist.resolve()

    timing = read_timing()
    k_pin = int(timing["k_pin"])
    pause = max(args.pause_cycles, MIN_PAUSE)
    try:
        default_passes = sorted({int(p) for p in args.passes.split(",")})
        windows = [parse_window(text, default_passes) for text in args.taps or ["12-15"]]
    except (ValueError, ScreenError) as error:
        raise SystemExit(f"screen: {error}")
    runs = []
    for low, high, passes in windows:
        taps = tap_order(low, high, k_pin)
        # a screen that has not finished by a tenth past its length has failed
        stop = args.stop_ns * 1e-9 if args.stop_ns else 1.1 * clocks_needed(pause, taps, [0]) * CLOCK
        runs += [{"low": low, "high": high, "taps": taps, "pass": p, "stop": stop} for p in passes]
    for name in ("header.spice", "cells.spice"):
        if not (netlist / name).is_file():
            raise SystemExit(f"screen: {netlist / name} is missing; run signoff sim on the model bench first")
    if not args.sequencer.is_file():
        raise SystemExit(f"screen: {args.sequencer} is missing")
    # refuse at once a record that the sequencer's hash would refuse after the runs
    if args.record and not args.reuse and not args.stop_ns:
        try:
            committed = committed_sequencer_hash()
        except ScreenError as error:
            raise SystemExit(f"screen: {error}; no record can be written")
        if file_hash(args.sequencer.read_bytes()) != committed:
            raise SystemExit(f"screen: {shown_path(args.sequencer)} is not the sequencer committed at HEAD; "
                             "commit it first, or run without --record")
    say(f"pause {pause} clocks, {len(runs)} runs, {args.jobs} at a time: "
        + "; ".join(f"taps {run['taps']} pass {run['pass']}" for run in runs))

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            finished = list(pool.map(lambda run: run_pass(run, args, netlist, [args.sequencer]), runs))
    except ScreenError as error:
        raise SystemExit(f"screen: {error}")
    cpu = sum(item[2] for item in finished)
    failed = [f"{folder.name} (ngspice exited {status})" for folder, status, _ in finished if status != 0]
    if failed:
        raise SystemExit(f"screen: {', '.join(failed)}; see screen.log in each run's folder")
    say(f"ngspice CPU time over the runs: {cpu:.0f} s")
    if args.stop_ns:
        return 0

    results, failures, undecided, simulated = [], [], 0, 0.0
    for run, (folder, _, _) in zip(runs, finished):
        try:
            columns, reads, done = read_log((folder / "screen.log").read_text())
            found = read_failures(run["pass"], reads)
        except ScreenError as error:
            raise SystemExit(f"screen: {folder.name}: {error}")
        if any("undecided" not in read for read in reads):
            raise SystemExit(f"screen: {folder.name}: a read names no undecided bits; rerun with the current wrapper")
        if [read["tap"] for read in reads] != [tap for tap in run["taps"] for _ in range(16)]:
            raise SystemExit(f"screen: {folder.name}: the reads logged are not sixteen at each of taps {run['taps']}")
        results.append(columns)
        failures += [(run["pass"], *item) for item in found]
        undecided += sum(1 for item in found if item[3] == "unknown")
        simulated += done
        unknown = sum(1 for item in found if item[3] == "unknown")
        say(f"{folder.name}: done at {done * 1e6:.3f} us, {len(found) - unknown} failed bits, {unknown} undecided "
            "(given to the sequencer as failures)")
    combined = combine(results)
    for column in range(COLUMNS):
        say(f"column {column}: fail_above {show(combined[column][0])}, fail_below {show(combined[column][1])}")

    pause_us = pause * CLOCK * 1e6
    model, notes = [], []
    for low, high, passes in windows:
        params = (args.model_params or netlist / "model_params.json").resolve()
        prediction, note = model_prediction(params, pause_us, low, high, passes)
        model.append(prediction)
        notes.append(note)
    model_note = "; ".join(notes)
    origin = model_origin((args.model_params or netlist / "model_params.json").resolve())
    if model is not None and origin:
        model_note += f", with the parameters of the model bench's run in {origin}"
    model = combine(model) if all(prediction is not None for prediction in model) else None
    if model is None:
        say(f"model not compared: {model_note}")
    folders = [folder for folder, _, _ in finished]
    commit = provenance(folders, "commit")
    sequencer = provenance(folders, "sequencer.sha256")
    # refuse a record of runs whose sequencer is missing, mixed or not the committed one
    if args.record:
        try:
            sequencer = sequencer_hash(folders, committed_sequencer_hash())
        except ScreenError as error:
            raise SystemExit(f"screen: {error}; no record written")
    command = "python3 benches/screen/screen.py " + " ".join(shlex.quote(a) for a in sys.argv[1:] if a != "--reuse")
    shown = shown_path(netlist)
    facts = [("command", f"`{command}`"), ("commit", f"`{commit}`"),
             ("sequencer", f"`{shown_path(args.sequencer)}`, SHA-256 {sequencer}"),
             ("date", datetime.date.today().isoformat()),
             ("corner", f"tt, netlist and models from `{shown}`"),
             ("pause", f"{pause} clocks, {pause_us:g} us"),
             ("taps", "; ".join(f"{low} to {high}, visited as {', '.join(map(str, tap_order(low, high, k_pin)))}, "
                                f"passes {', '.join(map(str, passes))}" for low, high, passes in windows)),
             ("passes", "; ".join(f"{p} is {PASSES[p]}" for p in PASSES)),
             ("simulated time", f"{simulated * 1e6:.2f} us over {len(runs)} runs"
              + (", their logs read again with --reuse" if args.reuse else "")),
             ("CPU time", f"{cpu:.0f} s of ngspice with Icarus, {len(runs)} runs, {args.jobs} at a time"),
             ("model", model_note if model is not None else f"not compared: {model_note}")]
    if args.record:
        record(args.record, facts, combined, model, model_note, failures, undecided)
        say(f"wrote {args.record}")
    if model is None or undecided:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
