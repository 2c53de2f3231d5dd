"""Pin stimulus for the macro benches."""
import pathlib
import re

BENCHES = pathlib.Path(__file__).resolve().parent
ROWS = 16
COLUMNS = 16
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

INPUT_PINS = (["WE"] + [f"WA{i}" for i in range(4)] + [f"D{i}" for i in range(COLUMNS)] + ["RE"]
              + [f"RA{i}" for i in range(4)] + ["PRE", "SAE"] + [f"TAP{i}" for i in range(4)])
MACRO_PINS = ["VDD", "VSS"] + INPUT_PINS + [f"Q{i}" for i in range(COLUMNS)]


def at(seconds):
    """A time for a deck, in ns to the tenth of a picosecond at any length of run."""
    return f"{seconds * 1e9:.4f}n"


def read_timing(path=BENCHES / "timing.spice"):
    """Return the .param values of the timing include, in seconds, ohms or farads."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)\s*$", line)
        if not match:
            continue
        name, number, unit = match.groups()
        scale = SUFFIX.get(unit[:1].lower(), 1.0) if unit else 1.0
        values[name] = float(number) * scale
    for needed in ("t_cycle", "t_edge", "t_pre_re", "t_re_sae", "t_latch", "t_re_pre", "t_su", "t_we",
                   "t_hold", "k_pin"):
        if needed not in values:
            raise SystemExit(f"timing include has no {needed}")
    return values


class Sequence:
    """Macro pin levels over time, built cycle by cycle."""

    def __init__(self, timing, settle=None):
        self.timing = timing
        self.edges = {pin: [(0.0, 0)] for pin in INPUT_PINS}
        self.set_level("PRE", 0.0, 1)
        k_pin = int(timing["k_pin"])
        for bit in range(4):
            self.set_level(f"TAP{bit}", 0.0, (k_pin >> bit) & 1)
        self.now = settle if settle is not None else timing["t_cycle"]
        self.reads = []
        self.writes = []
        self.data = 0

    def set_level(self, pin, time, level):
        history = self.edges[pin]
        if time == 0.0:
            history[0] = (0.0, level)
        elif history[-1][1] != level:
            history.append((time, level))

    def set_bus(self, prefix, width, time, value):
        for bit in range(width):
            self.set_level(f"{prefix}{bit}", time, (value >> bit) & 1)

    def write(self, row, data, pulse=None, tight=False):
        """One write cycle; tight ends it at the hold limit, so the next D and WA arrive then."""
        t = self.timing
        start = self.now
        pulse = t["t_we"] if pulse is None else pulse
        self.set_bus("WA", 4, start, row)
        self.set_bus("D", COLUMNS, start, data)
        self.data = data
        self.set_level("WE", start + t["t_su"], 1)
        self.set_level("WE", start + t["t_su"] + pulse, 0)
        self.writes.append((start, row, data))
        held = start + t["t_su"] + pulse + t["t_edge"] + t["t_hold"]
        self.now = held if tight else max(start + t["t_cycle"], held)

    def read(self, row, expect=None, select=True, compact=False):
        """One read cycle; with select False only PRE and SAE move (a strobe of the bare inputs).

        A compact read, for a bench's repeated reads of one row, keeps RE and SAE high until SAE's
        usual fall and then lets RE and SAE fall and PRE rise together, with PRE high for 3 ns before
        the next read: four edges a cycle instead of six."""
        t = self.timing
        start = self.now
        self.set_bus("RA", 4, start, row)
        pre_fall = start + 0.5e-9
        re_rise = pre_fall + t["t_pre_re"]
        sae_rise = re_rise + t["t_re_sae"]
        sae_fall = start + t["t_cycle"] - 1.5e-9
        re_fall = sae_fall if compact else sae_rise + t["t_latch"]
        pre_rise = sae_fall if compact else re_fall + t["t_re_pre"]
        end = sae_fall + 2.5e-9 if compact else start + t["t_cycle"]
        self.set_level("PRE", pre_fall, 0)
        if select:
            self.set_level("RE", re_rise, 1)
            self.set_level("RE", re_fall, 0)
        self.set_level("SAE", sae_rise, 1)
        self.set_level("PRE", pre_rise, 1)
        self.set_level("SAE", sae_fall, 0)
        self.reads.append({"start": start, "row": row, "expect": expect, "re_rise": re_rise,
                           "sae_rise": sae_rise, "sae_fall": sae_fall, "sample": end - 0.5e-9})
        self.now = end

    def set_data(self, data, settle=None):
        """Drive D to a value between operations, a cycle before the next one unless settle is given."""
        self.set_bus("D", COLUMNS, self.now, data)
        self.data = data
        self.now += self.timing["t_cycle"] if settle is None else settle

    def idle(self, duration):
        self.now += duration

    def sources(self, pins=INPUT_PINS):
        """SPICE lines: one PWL source and pin impedance for each input pin named."""
        edge = self.timing["t_edge"]
        lines = []
        for pin in pins:
            points = []
            for time, level in self.edges[pin]:
                value = "{vdd}" if level else "0"
                if time == 0.0:
                    points.append(f"0 {value}")
                    continue
                previous = "0" if value != "0" else "{vdd}"
                points.append(f"{at(time)} {previous} {at(time + edge)} {value}")
            lines.append(f"Vpin_{pin.lower()} drive_{pin.lower()} 0 PWL({' '.join(points)})")
            lines.append(f"Rpin_{pin.lower()} drive_{pin.lower()} {pin.lower()} {{r_pin}}")
        return lines


def macro_instance(name="Xdut"):
    nets = ["vdd", "0"] + [pin.lower() for pin in MACRO_PINS[2:]]
    return f"{name} {' '.join(nets)} kiskadee"


def q_loads():
    return [f"Cq{c} q{c} 0 {{c_q}}" for c in range(COLUMNS)]
