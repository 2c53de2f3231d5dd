"""Block-run decks and their readers."""
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))
from stimulus import COLUMNS, ROWS, Sequence, at  # noqa: E402

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
MEASURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)", re.MULTILINE)
SWEEP_STEP = 0.02
SETTLE = 2e-9


class RunError(Exception):
    """A block run that failed, or whose output cannot be read."""


def read_measures(text, names, run):
    """Return {name: value} for every name printed as 'name = value'; a missing or bad one raises."""
    wanted = {name.lower() for name in names}
    found = {}
    for name, value in MEASURE.findall(text):
        key = name.lower()
        if key not in wanted:
            continue
        try:
            number = float(value)
        except ValueError:
            raise RunError(f"{run}: {name} has no number: {value}") from None
        if not math.isfinite(number):
            raise RunError(f"{run}: {name} is {value}")
        found[key] = number
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RunError(f"{run}: {len(missing)} measures missing, first {missing[0]}")
    return found


def read_sweep(text, first, last, step, run):
    """Return [(v, i)] of a wrdata sweep; it must cover first to last at the given step."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RunError(f"{run}: line {number} has {len(fields)} fields")
        try:
            v, i = float(fields[0]), float(fields[1])
        except ValueError:
            raise RunError(f"{run}: line {number} is not numeric: {line.strip()}") from None
        if not (math.isfinite(v) and math.isfinite(i)):
            raise RunError(f"{run}: line {number} is not finite")
        points.append((v, i))
    expected = int(round((last - first) / step)) + 1
    if len(points) != expected:
        raise RunError(f"{run}: {len(points)} sweep points, {expected} expected")
    for index, (v, _) in enumerate(points):
        if abs(v - (first + index * step)) > step * 1e-3:
            raise RunError(f"{run}: sweep point {index} at {v} V, not {first + index * step:.4f} V")
    return points


def header_lines(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def row_nets(prefix):
    return " ".join(f"{prefix}{row}" for row in range(ROWS))


def leakage_deck(header, netlist, vdd, vref):
    """One extracted column at idle with its drivers: SN's current against V_SN at WBL = 0 and VDD, then C."""
    lines = header_lines("model: storage-node leakage and node capacitances", header, netlist)
    lines += [f"vdd vdd 0 {vdd}", "vd d 0 0", "xwbl d wbl vdd 0 wbl_driver",
              "vpre pre_pin 0 {vdd}", "xpre pre_pin pre vdd 0 control_buffer",
              "vsae sae_pin 0 0", "xsae sae_pin sae vdd 0 control_buffer",
              f"vref vref 0 {vref}"]
    for row in range(ROWS):
        lines.append(f"xwwl{row} 0 wwl{row} vdd 0 wwl_driver")
        lines.append(f"xrwl{row} 0 rwl{row} vrl vdd 0 rwl_driver")
    lines += ["xread_level vrl vrl vdd 0 read_level",
              f"xcol {row_nets('wwl')} {row_nets('rwl')} wbl pre sae vref q vdd vdd 0 column",
              "cq q 0 10f",
              "vsn xcol.xcell0_sn 0 dc 1 ac 1",
              "vrbl xcol.rbl 0 dc {vdd} ac 0",
              f"vcref xcol.cref 0 dc {vref} ac 0",
              # pA over a volt: tolerances well below the currents
              ".options abstol=1e-16 reltol=1e-6",
              ".control",
              f"dc vsn 0 {vdd} {SWEEP_STEP}",
              "wrdata leak_wbl0.txt i(vsn)",
              f"alter vd dc = {vdd}",
              f"dc vsn 0 {vdd} {SWEEP_STEP}",
              "wrdata leak_wbl1.txt i(vsn)",
              "op",
              "echo \"v_rl_idle = $&v(vrl)\""]
    for index, level in enumerate((0.5, 0.75, 1.0)):
        lines += [f"alter vsn dc = {level * vdd:.4f}", "ac lin 1 1e6 1e6",
                  "let c = -imag(i(vsn))/(2*pi*1e6)", f"echo \"c_sn_{index} = $&c\""]
    lines += ["alter vsn ac = 0", "alter vrbl ac = 1", "ac lin 1 1e6 1e6",
              "let c = -imag(i(vrbl))/(2*pi*1e6)", "echo \"c_rbl = $&c\"",
              "alter vrbl ac = 0", "alter vcref ac = 1", "ac lin 1 1e6 1e6",
              "let c = -imag(i(vcref))/(2*pi*1e6)", "echo \"c_ref = $&c\"",
              "rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


LEAKAGE_MEASURES = ["v_rl_idle", "c_sn_0", "c_sn_1", "c_sn_2", "c_rbl", "c_ref"]


def pwl(name, node, edges, edge_time):
    """A pin source and its 200 Ohm impedance from [(time, level)], levels as deck expressions."""
    points = [f"0 {edges[0][1]}"]
    for (time, level), (_, previous) in zip(edges[1:], edges[:-1]):
        points.append(f"{at(time)} {previous} {at(time + edge_time)} {level}")
    return [f"v{name} {name}_pin 0 PWL({' '.join(points)})", f"r{name} {name}_pin {node} {{r_pin}}"]


def column_lines(title, header, netlist, written_rows=(), read_rows=()):
    """One extracted column; rows without a driver here sit at VDD, where their idle drivers hold them."""
    lines = header_lines(title, header, netlist)
    lines.append(f".include {ROOT / 'benches' / 'timing.spice'}")
    lines += ["vdd vdd 0 {vdd}", "xwbl d wbl vdd 0 wbl_driver",
              "xpre pre pre_line vdd 0 control_buffer", "xsae sae sae_line vdd 0 control_buffer",
              "xread_level vrl vrl vdd 0 read_level"]
    wwl = [f"wwl{row}" if row in written_rows else "vdd" for row in range(ROWS)]
    rwl = [f"rwl{row}" if row in read_rows else "vdd" for row in range(ROWS)]
    lines.append(f"xcol {' '.join(wwl)} {' '.join(rwl)} wbl pre_line sae_line vref q vdd vdd 0 column")
    lines.append("cq q 0 {c_q}")
    return lines


def row_wire(kind, row, segments):
    """The row's wire from its driver to the far column, 3.6 Ohm a column as in the array."""
    lines = []
    for k in range(segments):
        near = f"{kind}{row}_drive" if k == 0 else f"{kind}{row}_w{k}"
        far = f"{kind}{row}" if k == segments - 1 else f"{kind}{row}_w{k + 1}"
        lines.append(f"r{kind}{row}_{k} {near} {far} 3.6")
    return lines


def reference_lines(tap_pins):
    """Ladder, multiplexer and tap decoder, driven from the TAP pins; each other column's sampler is a C_REF."""
    lines = ["xdecode_tap vdd " + " ".join(tap_pins) + " " + " ".join(f"tsel{k}" for k in range(16))
             + " vdd 0 decoder4",
             "xladder " + " ".join(f"t{k}" for k in range(16)) + " vdd 0 ref_ladder",
             "xtap_mux " + " ".join(f"tsel{k}" for k in range(16)) + " "
             + " ".join(f"t{k}" for k in range(16)) + " vref vdd 0 tap_mux",
             "cref_others vref 0 {15*c_ref_each}"]
    return lines


WRITE_CASES = (("one", 0, 1), ("zero", 1, 0), ("one_long", 2, 1), ("zero_long", 3, 0))
WRITE_LOADS = COLUMNS - 1
VREF_SETTLE = 1.2e-6


def write_deck(header, netlist, timing, vdd, long_pulse, c_ref):
    """Writes of 1 and 0 at the pin pulse and at the sequencer's, each followed by D turning over; VREF settling.

    TAP starts at 0 and steps to 15 at the first write, so the same run gives VREF's settling."""
    edge = timing["t_edge"]
    now = SETTLE
    events = {}
    data_edges = [(0.0, "0")]
    select = {row: [(0.0, "0")] for _, row, _ in WRITE_CASES}
    for name, row, data in WRITE_CASES:
        pulse = long_pulse if name.endswith("long") else timing["t_we"]
        level = "{vdd}" if data else "0"
        data_edges.append((now, level))
        rise = now + timing["t_su"]
        select[row] += [(rise, "{vdd}"), (rise + pulse, "0")]
        events[f"{name}_level"] = rise + pulse + edge + 3e-9
        flip = rise + pulse + edge + timing["t_hold"] + 4e-9
        data_edges.append((flip, "0" if data else "{vdd}"))
        events[f"{name}_flipped"] = flip + 3e-9
        now = flip + 5e-9
    events["tap_step"] = SETTLE
    stop = now + VREF_SETTLE
    lines = column_lines("model: write levels, write bitline coupling and VREF settling", header, netlist,
                         written_rows=[row for _, row, _ in WRITE_CASES])
    lines.append(f".param c_ref_each = {c_ref:.4e}")
    lines += pwl("d", "d", data_edges, edge)
    lines += pwl("pre", "pre", [(0.0, "{vdd}")], edge)
    lines += pwl("sae", "sae", [(0.0, "0")], edge)
    tap_pins = [f"tap{bit}" for bit in range(4)]
    for bit in range(4):
        lines += pwl(f"tap{bit}", f"tap{bit}", [(0.0, "0"), (SETTLE, "{vdd}")], edge)
    lines += reference_lines(tap_pins)
    for _, row, _ in WRITE_CASES:
        lines += pwl(f"sel{row}", f"sel{row}", select[row], edge)
        lines.append(f"xwwl{row} sel{row} wwl{row}_drive vdd 0 wwl_driver")
        lines += row_wire("wwl", row, COLUMNS)
        # the other columns' write devices on the row, at the wire's middle
        for k in range(WRITE_LOADS):
            lines.append(f"xload{row}_{k} vdd wwl{row}_w8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 "
                         "ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    # start every storage node opposite to what it will take
    lines.append(".ic " + " ".join(f"v(xcol.xcell{row}_sn)={0 if data else vdd}" for _, row, data in WRITE_CASES))
    lines += [".options klu", ".save v(vref) " + " ".join(f"v(xcol.xcell{row}_sn)" for _, row, _ in WRITE_CASES),
              f".tran 20p {at(stop)} 0 5n"]
    for name, row, _ in WRITE_CASES:
        lines.append(f".meas tran {name}_level find v(xcol.xcell{row}_sn) at={at(events[name + '_level'])}")
        lines.append(f".meas tran {name}_flipped find v(xcol.xcell{row}_sn) at={at(events[name + '_flipped'])}")
    low, high = 0.5 * vdd, 0.95 * vdd
    for name, share in (("vref_63", 1 - math.exp(-1)), ("vref_86", 1 - math.exp(-2)),
                        ("vref_95", 1 - math.exp(-3))):
        lines.append(f".meas tran t_{name} when v(vref)={low + share * (high - low):.5f} rise=1")
    lines.append(f".meas tran vref_start find v(vref) at={at(SETTLE)}")
    lines.append(f".meas tran vref_final find v(vref) at={at(stop - 1e-9)}")
    return "\n".join(lines + [".end"]) + "\n", events


def write_measures():
    names = []
    for name, _, _ in WRITE_CASES:
        names += [f"{name}_level", f"{name}_flipped"]
    return names + ["t_vref_63", "t_vref_86", "t_vref_95", "vref_start", "vref_final"]


READ_ROW = 0
READ_LOADS = 8


def read_grid(low, high, points):
    """Selected cell's levels, evenly spaced."""
    return [low + (high - low) * k / (points - 1) for k in range(points)]


def read_deck(header, netlist, timing, vdd, cases, load_level, rwl_mid):
    """Reads of row READ_ROW, one transient for each case: its name, the selected level, the levels of the
    other even and odd rows, and whether to take the kick at the decision (a cell that is off).

    Eight read devices of the other columns load the selected read wordline, their gates at load_level."""
    sequence = Sequence(timing, settle=SETTLE)
    sequence.read(READ_ROW)
    read = sequence.reads[0]
    edge = timing["t_edge"]
    lines = column_lines("model: reads of one row against its storage level", header, netlist,
                         read_rows=[READ_ROW])
    lines.append("vd d 0 0")
    for pin in ("PRE", "SAE", "RE"):
        edges = [(time, "{vdd}" if level else "0") for time, level in sequence.edges[pin]]
        lines += pwl(pin.lower(), pin.lower(), edges, edge)
    lines.append("vref vref_pin 0 {(0.5 + 0.03*k_pin)*vdd}")
    lines.append("rref vref_pin vref {r_pin}")
    lines.append(f"xrwl{READ_ROW} re rwl{READ_ROW}_drive vrl vdd 0 rwl_driver")
    lines += row_wire("rwl", READ_ROW, COLUMNS)
    lines.append(f"vload_gate load_gate 0 {load_level:.5f}")
    for k in range(READ_LOADS):
        lines.append(f"xload{k} load_rbl{k} load_gate rwl{READ_ROW}_w8 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 "
                     "ad=0.174 as=0.174 pd=1.78 ps=1.78")
        lines.append(f"cload{k} load_rbl{k} 0 {{c_rbl_each}}")
    lines.append(".param vselect = 1 veven = 1 vodd = 1 c_rbl_each = 28f")
    ic = [f"v(xcol.xcell{READ_ROW}_sn)={{vselect}}"]
    ic += [f"v(xcol.xcell{row}_sn)={{{'veven' if row % 2 == 0 else 'vodd'}}}" for row in range(ROWS)
           if row != READ_ROW]
    ic += [f"v(load_rbl{k})={{vdd}}" for k in range(READ_LOADS)]
    lines.append(".ic " + " ".join(ic))
    lines.append(".options klu")
    lines.append(f".save v(xcol.xcell{READ_ROW}_sn) v(xcol.rbl) v(xcol.cref) v(sae_line) v(rwl{READ_ROW}) "
                 "v(q) v(xcol.xsense_outr) v(xcol.xsense_outc)")
    half = 0.5 * vdd
    strobe = f"when v(sae_line)={half:.4f} rise=1"
    decision = f"when split={half:.4f} rise=1"
    lines.append(".control")
    for case in cases:
        name = case["name"]
        lines += [f"alterparam vselect = {case['selected']:.5f}", f"alterparam veven = {case['even']:.5f}",
                  f"alterparam vodd = {case['odd']:.5f}", "reset", f"tran 20p {at(sequence.now)}"]
        measures = [("t_strobe", strobe),
                    ("t_rwl", f"when v(rwl{READ_ROW})={rwl_mid:.4f} fall=1"),
                    ("v_rl", f"find v(rwl{READ_ROW}) {strobe}"),
                    ("sn_idle", f"find v(xcol.xcell{READ_ROW}_sn) at={at(read['re_rise'])}"),
                    ("sn_read", f"find v(xcol.xcell{READ_ROW}_sn) {strobe}"),
                    ("rbl", f"find v(xcol.rbl) {strobe}"),
                    ("cref", f"find v(xcol.cref) {strobe}"),
                    ("q", f"find v(q) at={at(read['sample'])}")]
        if case["kick"]:
            lines.append("let split = abs(v(xcol.xsense_outr) - v(xcol.xsense_outc))")
            measures += [("t_decided", decision), ("rbl_decided", f"find v(xcol.rbl) {decision}"),
                         ("cref_decided", f"find v(xcol.cref) {decision}")]
        for measure, spec in measures:
            lines.append(f"meas tran {measure} {spec}")
            lines.append(f"echo \"{measure}_{name} = $&{measure}\"")
        lines.append("destroy all")
    lines += ["rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


READ_QUANTITIES = ("t_strobe", "t_rwl", "v_rl", "sn_idle", "sn_read", "rbl", "cref", "q")
KICK_QUANTITIES = ("t_decided", "rbl_decided", "cref_decided")


def read_measure_names(cases):
    names = []
    for case in cases:
        quantities = READ_QUANTITIES + (KICK_QUANTITIES if case["kick"] else ())
        names += [f"{quantity}_{case['name']}" for quantity in quantities]
    return names


def noise_deck(header, netlist, vdd, vref, bandwidth):
    """The extracted column's sense amplifier as it starts to integrate: input-referred noise by .noise.

    SAE is high and the pair's drains sit near VDD on noiseless loads, as in the first part of the
    integration; a noiseless resistor across the latch keeps the operating point balanced."""
    lines = header_lines("model: sense amplifier noise, estimate from .noise", header, netlist)
    lines += [f"vdd vdd 0 {vdd}", "vsae sae 0 {vdd}", "vpre pre 0 0", f"vref vref 0 {vref}", "vw wbl 0 0"]
    lines += [f"xcol {' '.join(['vdd'] * (2 * ROWS))} wbl pre sae vref q vdd vdd 0 column", "cq q 0 10f",
              f"vin xcol.rbl 0 dc {vref} ac 1", f"vcref xcol.cref 0 dc {vref}",
              "rbalance xcol.xsense_outr xcol.xsense_outc 1k noisy=0",
              "rloadr xcol.xsense_xr vdd 1k noisy=0", "rloadc xcol.xsense_xc vdd 1k noisy=0",
              ".control", "op",
              "let balance = v(xcol.xsense_xr) - v(xcol.xsense_xc)",
              "echo \"balance = $&balance\"",
              f"noise v(xcol.xsense_xr, xcol.xsense_xc) vin dec 10 1e6 {bandwidth:.4e}",
              "setplot noise2", "echo \"noise_in_total = $&inoise_total\"",
              "rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


NOISE_MEASURES = ["balance", "noise_in_total"]


# the kit's nfet_01v8 subcircuit scales its threshold mismatch by these size terms
def pelgrom_size_factor(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def pair_sigma_vt(header, cell=ROOT / "cells" / "sense_amp.spice"):
    """Threshold mismatch sigma of one input device of the sense amplifier, from the kit's coefficient."""
    global_file = None
    for line in pathlib.Path(header).read_text().splitlines():
        if line.startswith(".include") and line.rstrip().endswith("models_global.spice"):
            global_file = pathlib.Path(line.split(None, 1)[1].strip())
    if global_file is None:
        raise RunError(f"{header} includes no models_global.spice")
    match = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([0-9.eE+-]+)", global_file.read_text())
    if not match:
        raise RunError(f"{global_file} has no nfet_01v8 threshold mismatch coefficient")
    coefficient = float(match.group(1))
    device = re.search(r"^XMINR\s.*\bw=([0-9.]+)\s+l=([0-9.]+)", pathlib.Path(cell).read_text(), re.MULTILINE)
    if not device:
        raise RunError(f"{cell} has no input device XMINR with w and l")
    w, l = float(device.group(1)), float(device.group(2))
    return coefficient / math.sqrt(w * l) * pelgrom_size_factor(w, l)
