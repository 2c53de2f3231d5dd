#!/usr/bin/env python3
"""Wall time of each bench's runs in a sign-off run folder, as a Markdown table: ngspice's elapsed
time, or for a command that runs no ngspice (the logic's Icarus bench and flow) the wall time it prints.

Usage: run_times.py [build/signoff/kiskadee/spec]
"""
import pathlib
import re
import sys

ELAPSED = re.compile(r"^(?:Total elapsed time|Command wall time) \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def bench_times(spec_folder):
    """Return {bench: (runs, seconds)} from every log under spec_folder/BENCH/RUN/."""
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs, seconds = 0, 0.0
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found = []
            for log in sorted(run.glob("*.log")):
                found += [float(value) for value in ELAPSED.findall(log.read_text(errors="replace"))]
            if not found:
                raise SystemExit(f"run_times: no run time in {run}")
            runs += 1
            seconds += sum(found)
        if runs:
            times[bench.name] = (runs, seconds)
    if not times:
        raise SystemExit(f"run_times: no bench runs under {spec_folder}")
    return times


def table(times):
    lines = ["| bench | runs | seconds | seconds a run |", "|---|---|---|---|"]
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds:.0f} | {seconds / runs:.1f} |")
    total = sum(seconds for _, seconds in times.values())
    lines.append(f"| all | {sum(runs for runs, _ in times.values())} | {total:.0f} | |")
    return "\n".join(lines)


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kiskadee/spec")
    if not folder.is_dir():
        raise SystemExit(f"run_times: {folder} is missing")
    print(table(bench_times(folder)))


if __name__ == "__main__":
    main()
