#!/usr/bin/env python3
"""Read margin of one sample: every column's bitline levels at the strobe and its sense offset in situ.

The bench echoes one line per column and read. "ordinary0" and "ordinary1" are the reads of 0 and of 1
at K_PIN, every bit of the array at that value. "search0 step K" and "search1 step K" re-read the same
data with each column's VREF forced. The offset vx is RBL - CREF at which the decision turns, so a read
gives 1 when RBL - CREF < vx; each side's search brackets it between its reads of 1 and of 0.

The read margin is the bitlines' swing at the strobe less the sense offset, the smaller of two: the
width of the CREF window in which a column reads both data, RBL(0) - RBL(1) - (vx0 - vx1), each read
against the offset at its own common mode (half0 + half1 when both reads sample the same CREF), and
the swing less the larger offset, RBL(0) - RBL(1) - max(|vx0|, |vx1|). The window alone lets an
offset of one sign at both common modes cancel.

A read of 1's bitline falls fast at the strobe, and at the cold corners it lands some mV apart from read
to read (the sense amplifier's last decision and the shared read level differ between reads), so a
bracket may stay up to RESOLUTION wide or the reads of 1 and 0 overlap by up to OVERLAP. Each vx is the
bracket's end that is worse for the stored bit, and each offset's size in the swing term the end of
larger magnitude, so a margin from searches that found both sides is a bound from below; the widest
bracket or deepest overlap of the run is printed as flip_spread_mv, and bounded_flips counts the
searches that found only the side that bounds the margin (at ss_cold a read of 1 still gives 1 with CREF
250 mV below RBL at the strobe, since RBL goes on falling while the slow pair decides). Such a search
bounds the window but not the offset's size, which is then taken at the end found: unbounded_offsets
counts the columns with one, whose swing term, and so whose margin, is no bound from below.
"""
import math
import re

from logs import fail as stop, run_inputs

COLUMNS = 16
# V: widest bracket accepted around a flip: the bench's widest nominal bracket (52 mV, three reads of 1
# over 416 mV at -40 C) and twice the 20 mV by which a read of 1 may land off its aim; vx is the
# bracket's worse end, so a wide bracket only lowers the margin printed, and a wider one means the
# search went wrong
RESOLUTION = 96e-3
OVERLAP = 20e-3         # V: deepest overlap of reads of 1 and 0 accepted, from read-to-read spread
VALID_LOW, VALID_HIGH = 0.2, 0.8
NUMBER = r"([-+0-9.eE]+)"
ORDINARY = re.compile(rf"^ordinary([01]) column (\d+) q {NUMBER} rbl {NUMBER} cref {NUMBER}\s*$")
SEARCH = re.compile(rf"^search([01]) step (\d+) column (\d+) q {NUMBER} rbl {NUMBER} cref {NUMBER} "
                    rf"forced {NUMBER}\s*$")


def fail(message):
    stop("margin", message)


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        fail(f"not a number in: {line}")
    if not math.isfinite(value):
        fail(f"not finite in: {line}")
    return value


def read_log(log_text):
    """Return ({(side, column): (q, rbl, cref)}, {(side, column): [(step, q, rbl, cref)]})."""
    ordinary, searches = {}, {}
    for line in log_text.splitlines():
        line = line.strip()
        if not line.startswith(("ordinary", "search")):
            continue
        match = ORDINARY.match(line)
        if match:
            side, column = int(match.group(1)), int(match.group(2))
            if (side, column) in ordinary:
                fail(f"ordinary read {side} of column {column} printed twice")
            ordinary[side, column] = tuple(number(text, line) for text in match.groups()[2:])
            continue
        match = SEARCH.match(line)
        if not match:
            fail(f"unreadable line: {line}")
        side, step, column = (int(text) for text in match.groups()[:3])
        q, rbl, cref, _ = (number(text, line) for text in match.groups()[3:])
        searches.setdefault((side, column), []).append((step, q, rbl, cref))

    for side in (0, 1):
        steps = None
        for column in range(COLUMNS):
            if (side, column) not in ordinary:
                fail(f"no ordinary read {side} of column {column}")
            found = sorted(step for step, *_ in searches.get((side, column), []))
            if steps is None:
                steps = found
            if not found or found != list(range(len(found))) or found != steps:
                fail(f"search {side} of column {column} has steps {found}, expected 0 to {len(steps) - 1}")
    extra = {column for _, column in list(ordinary) + list(searches)} - set(range(COLUMNS))
    if extra:
        fail(f"columns out of range: {sorted(extra)}")
    return ordinary, searches


def level(q, vdd):
    """1, 0, or None for a Q between 20 % and 80 % of VDD."""
    if q >= VALID_HIGH * vdd:
        return 1
    if q <= VALID_LOW * vdd:
        return 0
    return None


def flip(reads, vdd, stored, where):
    """(vx, spread, bounded, size): the flip's end that is worse for the stored bit, the bracket's width
    (positive) or the reads' overlap (negative), whether the search found one side only, and the larger
    magnitude of the bracket's ends (of the end found, for a one-sided search).

    A read gives 1 when RBL - CREF lies below vx. For a stored 0 a larger vx is worse (half0 = RBL(0) -
    CREF - vx0), so vx0 is the smallest RBL - CREF that read 0, or the largest that read 1 where they
    overlap; a search whose every read gave 0 bounds vx0 from above, which is enough, but one whose every
    read failed does not bound it, and fails. For a stored 1 a smaller vx is worse, and all is mirrored.

    A read whose Q is not its stored bit by the time it is taken, as SAE falls, failed: the latch keeps
    the last read's Q. So a read of a stored 0 that is not a clear 0 counts with the reads of 1, and a
    read of a stored 1 counts as a 1 only if it is a clear 1.
    """
    ones = [rbl - cref for _, q, rbl, cref in reads if (level(q, vdd) != 0 if stored == 0 else level(q, vdd) == 1)]
    zeros = [rbl - cref for _, q, rbl, cref in reads if (level(q, vdd) == 0 if stored == 0 else level(q, vdd) != 1)]
    right = zeros if stored == 0 else ones
    if not right:
        fail(f"{where}: no read gave the stored bit, so the search did not bound the flip "
             f"({len(ones)} reads of 1, {len(zeros)} of 0)")
    if not ones or not zeros:
        end = min(zeros) if stored == 0 else max(ones)
        return end, None, True, abs(end)
    below, above = max(ones), min(zeros)
    spread = above - below
    if spread > RESOLUTION or spread < -OVERLAP:
        fail(f"{where}: the flip lies between {below * 1000:.2f} and {above * 1000:.2f} mV, "
             f"not within {RESOLUTION * 1000:g} mV nor overlapping by less than {OVERLAP * 1000:g} mV")
    worse = max(below, above) if stored == 0 else min(below, above)
    return worse, spread, False, max(abs(below), abs(above))


def column_margins(ordinary, searches, vdd):
    """Per column: levels, offsets and margins, in V."""
    results = []
    for column in range(COLUMNS):
        _, rbl0, cref0 = ordinary[0, column]
        _, rbl1, cref1 = ordinary[1, column]
        vx0, spread0, bounded0, size0 = flip(searches[0, column], vdd, 0, f"column {column}, stored 0")
        vx1, spread1, bounded1, size1 = flip(searches[1, column], vdd, 1, f"column {column}, stored 1")
        spreads = [spread for spread in (spread0, spread1) if spread is not None]
        # take the smaller of the window and the swing less the larger offset
        window = rbl0 - rbl1 - (vx0 - vx1)
        swing_less_offset = rbl0 - rbl1 - max(size0, size1)
        results.append({
            "rbl0_v": rbl0, "rbl1_v": rbl1, "cref0_v": cref0, "cref1_v": cref1,
            "vx0_mv": vx0 * 1000, "vx1_mv": vx1 * 1000,
            "half0_mv": (rbl0 - cref0 - vx0) * 1000,
            "half1_mv": (cref1 - rbl1 + vx1) * 1000,
            "window_mv": window * 1000,
            "margin_mv": min(window, swing_less_offset) * 1000,
            "spread_mv": max(spreads, key=abs, default=0.0) * 1000,
            "bounded": int(bounded0) + int(bounded1),
            "unbounded_offset": int(bounded0 or bounded1),
        })
    return results


def read_errors(ordinary, vdd):
    """Ordinary reads that gave the wrong bit or no bit."""
    return sum(int(level(ordinary[side, column][0], vdd) != side) for side in (0, 1) for column in range(COLUMNS))


def main():
    vdd, (log,) = run_inputs("margin", ["run.log"])
    ordinary, searches = read_log(log)
    results = column_margins(ordinary, searches, vdd)
    for column, values in enumerate(results):
        for name, value in values.items():
            print(f"{name}_c{column} = {value:.6g}")
    for name in ("margin_mv", "half0_mv", "half1_mv"):
        worst = min(range(COLUMNS), key=lambda column: results[column][name])
        print(f"{name} = {results[worst][name]:.6g}")
        print(f"{name.split('_')[0]}_column = {worst}")
    print(f"read_errors = {read_errors(ordinary, vdd)}")
    print(f"flip_spread_mv = {max((values['spread_mv'] for values in results), key=abs):.6g}")
    print(f"bounded_flips = {sum(values['bounded'] for values in results)}")
    print(f"unbounded_offsets = {sum(values['unbounded_offset'] for values in results)}")
    undecided = sum(level(q, vdd) is None for reads in searches.values() for _, q, _, _ in reads)
    print(f"undecided_search_reads = {undecided}")


if __name__ == "__main__":
    main()
