"""Retention and failing taps from the equations."""
import math

from model import equations

# pauses searched for the first failing bit
PAUSE_FIRST, PAUSE_LAST, PAUSE_RATIO = 1e-8, 1.0, 1.1


def level_after_pause(data, wbl_data, pause, p, written=None):
    """SN of a bit written with data, its WBL then held at wbl_data for the pause."""
    v_written = equations.written_level(data, p) if written is None else written
    v_wbl_write = p["VDD"] if data else 0.0
    v_wbl = p["VDD"] if wbl_data else 0.0
    v_start = equations.wbl_coupling(v_written, v_wbl_write, v_wbl, p)
    return equations.sn_after(v_start, v_wbl, pause, p)


def bit_fails(data, v_sn, others, ones, cref, p, v_os=0.0):
    """Whether a bit at v_sn reads wrong against C_REF, with ones other rows holding 1 at others."""
    rbl = equations.rbl_at_strobe(v_sn, others, ones, p)
    return equations.reads_wrong(data, rbl, cref, v_os)


def retention_case(data, p, tap=equations.K_PIN):
    """First failing pause of a bit held against the opposite WBL, every row with the same data, read at tap."""
    cref = equations.cref_at_strobe(equations.tap_voltage(tap, p), p)

    def fails(pause):
        v_sn = level_after_pause(data, not data, pause, p)
        return bit_fails(data, v_sn, v_sn, 15 if data else 0, cref, p)

    if fails(0.0):
        return 0.0
    steps = int(math.log(PAUSE_LAST / PAUSE_FIRST) / math.log(PAUSE_RATIO)) + 1
    low = 0.0
    for step in range(steps + 1):
        pause = PAUSE_FIRST * PAUSE_RATIO ** step
        if fails(pause):
            high = pause
            break
        low = pause
    else:
        return None
    # bisect between the last passing and the first failing pause
    for _ in range(40):
        middle = 0.5 * (low + high)
        if fails(middle):
            high = middle
        else:
            low = middle
    return high


def retention(p, tap=equations.K_PIN):
    """Pause at which the first bit reads wrong: a decaying 1 against WBL = 0 or a climbing 0 against VDD."""
    one = retention_case(1, p, tap)
    zero = retention_case(0, p, tap)
    found = [t for t in (one, zero) if t is not None]
    return (min(found) if found else None), one, zero
