"""Failing-tap table of the model."""
import argparse
import pathlib
import sys

from model import equations, screen
from model.params import ParameterError, load_parameters

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
PAUSES_US = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000)
# (data, D during the pause) of each class, with the pass and the row 0 column that holds it
CLASSES = (("1, D = 0", 0, 0), ("1, D = 1", 1, 0), ("0, D = 0", 0, 1), ("0, D = 1", 1, 1))


def say(text):
    print(f"taps_table: {text}", file=sys.stderr, flush=True)


def tap_text(tap):
    return "none" if tap == screen.NO_FAILURE else str(tap)


def class_results(p, pause_us, timing):
    """First failing taps (above, below) of each bit class over the whole tap range."""
    pause_cycles = int(round(pause_us * 1e-6 / timing.clock))
    bits, _ = screen.predict_screen(p, pause_cycles, 0, equations.TAPS - 1, passes=(0, 1), timing=timing)
    return [bits[pass_index][(0, column)] for _, pass_index, column in CLASSES]


def corner_table(corner, p, run, timing):
    lines = [f"## {corner}", "",
             f"Parameters from the model run at {corner} in `{run.get('folder', '?')}`.", "",
             "| pause (us) | " + " | ".join(name for name, _, _ in CLASSES) + " |",
             "|---|" + "---|" * len(CLASSES)]
    for pause_us in PAUSES_US:
        results = class_results(p, pause_us, timing)
        cells = [f"{tap_text(above)} / {tap_text(below)}" for above, below in results]
        lines.append(f"| {pause_us} | " + " | ".join(cells) + " |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.taps_table")
    parser.add_argument("runs", help="folder holding one folder a corner, each with model_params.json")
    parser.add_argument("out")
    parser.add_argument("run_name")
    args = parser.parse_args(argv)
    timing = screen.Timing()
    lines = ["# Model failing taps", "",
             "Each entry is the first tap at which a bit reads wrong above K_PIN and below it (above / below), "
             "from the Python model, not from transistors. A failure at K_PIN counts on both sides, and none "
             "means that no tap from 0 to 15 fails. The bit is written as the sequencer writes it (checkerboard, "
             "WE high for two clocks) and its write bitline is held at D through the pause; the read follows the "
             "sequencer's timing at 250 MHz, with the other rows of its column holding the checkerboard.", "",
             f"The parameters come from {args.run_name}. You can repeat one entry with "
             "`python3 -m model.screen --params PARAMS.json --pause-us P --tap-low 0 --tap-high 15 --passes 0,1`.",
             ""]
    status = 0
    for corner in CORNERS:
        path = pathlib.Path(args.runs) / corner / "model_params.json"
        try:
            p, run = load_parameters(path)
        except ParameterError as error:
            say(str(error))
            lines += [f"## {corner}", "", f"The model run at {corner} left no parameters, so this corner has no "
                      "entries.", ""]
            status = 1
            continue
        say(f"{corner}: {len(PAUSES_US)} pauses")
        lines += corner_table(corner, p, run, timing)
    pathlib.Path(args.out).write_text("\n".join(lines))
    say(f"wrote {args.out}")
    return status


if __name__ == "__main__":
    sys.exit(main())
