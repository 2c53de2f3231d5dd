"""Retention screen prediction."""
import argparse
import sys

from model import equations, predict
from model.params import ParameterError, load_parameters

ROWS = 16
COLUMNS = 16
NO_FAILURE = 16
MINIMUM_PAUSE_CYCLES = 128
CHECKERBOARD = (0x5555, 0xAAAA)
# (inverse pattern, D during the pause) of passes 0 to 3
PASSES = ((False, 0x0000), (False, 0xFFFF), (True, 0x0000), (True, 0xFFFF))


class Timing:
    """Sequencer timing in clocks: cycle lengths and the edges inside them."""

    def __init__(self, clock=4e-9, write_cycle=5, read_cycle=5, we_fall=3, re_rise=1, sae_rise=2,
                 gap=0):
        self.clock = clock
        self.write_cycle = write_cycle
        self.read_cycle = read_cycle
        self.we_fall = we_fall
        self.re_rise = re_rise
        self.sae_rise = sae_rise
        self.gap = gap

    def effective_pause(self, row, pause_cycles):
        """WE falling on row's write to RE rising on its read: the pause and the cycles around it."""
        after_write = (ROWS - row) * self.write_cycle - self.we_fall
        before_read = row * self.read_cycle + self.re_rise
        return (after_write + self.gap + pause_cycles + before_read) * self.clock

    def vref_age(self, row, pause_cycles):
        """Tap change, at the start of the pause, to SAE on row's read."""
        return (self.gap + pause_cycles + row * self.read_cycle + self.sae_rise) * self.clock


def tap_order(tap_low, tap_high, k_pin=equations.K_PIN):
    """Taps outward from K_PIN within [tap_low, tap_high]: K_PIN, K_PIN + 1, K_PIN - 1, K_PIN + 2, ..."""
    order = [k_pin]
    for distance in range(1, equations.TAPS):
        order += [k_pin + distance, k_pin - distance]
    return [tap for tap in order if 0 <= tap < equations.TAPS and tap_low <= tap <= tap_high]


def pattern_word(row, inverse):
    """Checkerboard row word: 0x5555 on even rows, 0xAAAA on odd, or the complement."""
    word = CHECKERBOARD[row % 2]
    return word ^ 0xFFFF if inverse else word


def side_results(failing, k_pin=equations.K_PIN):
    """Lowest failing tap at or above K_PIN and highest at or below it; K_PIN counts in both."""
    above = min((tap for tap in failing if tap >= k_pin), default=NO_FAILURE)
    below = max((tap for tap in failing if tap <= k_pin), default=NO_FAILURE)
    return above, below


def merge(result, other):
    """Worse of two (above, below) results: the lower above, the higher below."""
    above = min(result[0], other[0])
    belows = [b for b in (result[1], other[1]) if b != NO_FAILURE]
    return above, (max(belows) if belows else NO_FAILURE)


def predict_pass(p, pass_index, pause_cycles, tap_low, tap_high, timing, previous_tap, k_pin=equations.K_PIN):
    """Each bit's failing taps in one pass: {(row, column): set of taps}, and the tap the pass ends on."""
    inverse, pause_data = PASSES[pass_index]
    pause_cycles = max(pause_cycles, MINIMUM_PAUSE_CYCLES)
    levels = {}
    failing = {(row, column): set() for row in range(ROWS) for column in range(COLUMNS)}
    for tap in tap_order(tap_low, tap_high, k_pin):
        for row in range(ROWS):
            pause = timing.effective_pause(row, pause_cycles)
            vref = equations.vref_settled(tap, previous_tap, timing.vref_age(row, pause_cycles), p)
            cref = equations.cref_at_strobe(vref, p)
            for column in range(COLUMNS):
                data = (pattern_word(row, inverse) >> column) & 1
                wbl = (pause_data >> column) & 1
                # other rows of the column: the checkerboard puts the opposite data on the other parity
                ones = sum(1 for other in range(ROWS)
                           if other != row and (pattern_word(other, inverse) >> column) & 1)
                for key in ((data, wbl, pause), (1, wbl, pause)):
                    if key not in levels:
                        levels[key] = level_after(*key, p)
                if predict.bit_fails(data, levels[(data, wbl, pause)], levels[(1, wbl, pause)], ones, cref, p):
                    failing[(row, column)].add(tap)
        previous_tap = tap
    return failing, previous_tap


def level_after(data, wbl, pause, p):
    """SN of a bit written by the sequencer's write pulse, after its pause."""
    written = p["V_WRITE_1_SEQ"] if data else p["V_WRITE_0_SEQ"]
    return predict.level_after_pause(data, wbl, pause, p, written=written)


def predict_screen(p, pause_cycles, tap_low, tap_high, passes=(0, 1, 2, 3), timing=None,
                   k_pin=equations.K_PIN):
    """Bits' and columns' results of a screen: (bits, columns).

    bits[pass][(row, column)] = (above, below); columns[c] = (fail_above, fail_below) over the passes."""
    timing = timing or Timing()
    bits = {}
    columns = [(NO_FAILURE, NO_FAILURE)] * COLUMNS
    previous_tap = k_pin
    for pass_index in passes:
        failing, previous_tap = predict_pass(p, pass_index, pause_cycles, tap_low, tap_high, timing,
                                             previous_tap, k_pin)
        bits[pass_index] = {bit: side_results(taps, k_pin) for bit, taps in failing.items()}
        for (row, column), result in bits[pass_index].items():
            columns[column] = merge(columns[column], result)
    return bits, columns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.screen", description="Retention screen prediction")
    parser.add_argument("--params", required=True)
    parser.add_argument("--pause-us", type=float, required=True)
    parser.add_argument("--tap-low", type=int, required=True)
    parser.add_argument("--tap-high", type=int, required=True)
    parser.add_argument("--passes", default="0,1,2,3")
    parser.add_argument("--clock-ns", type=float, default=4.0)
    args = parser.parse_args(argv)
    try:
        p, run = load_parameters(args.params)
        passes = [int(text) for text in args.passes.split(",")]
    except (ParameterError, ValueError) as error:
        print(f"screen: {error}", file=sys.stderr)
        return 1
    if any(index not in range(len(PASSES)) for index in passes):
        print(f"screen: passes must be among 0 to {len(PASSES) - 1}", file=sys.stderr)
        return 1
    if not (0 <= args.tap_low <= args.tap_high < equations.TAPS):
        print("screen: taps must satisfy 0 <= low <= high <= 15", file=sys.stderr)
        return 1
    timing = Timing(clock=args.clock_ns * 1e-9)
    pause_cycles = int(round(args.pause_us * 1e-6 / timing.clock))
    print(f"screen: model parameters of {run.get('corner', '?')} from {run.get('folder', '?')}, pause "
          f"{max(pause_cycles, MINIMUM_PAUSE_CYCLES)} cycles, taps {args.tap_low} to {args.tap_high}, "
          f"passes {','.join(map(str, passes))}", file=sys.stderr)
    _, columns = predict_screen(p, pause_cycles, args.tap_low, args.tap_high, passes, timing)
    for column, (above, below) in enumerate(columns):
        print(f"column {column} above {above} below {below}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
