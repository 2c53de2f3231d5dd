"""Storage node, read path and reference equations."""
import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
K_PIN = 13
TAPS = 16

# integration steps of the storage-node decay: at most 2 mV, at most 2 % of the way left
DECAY_STEPS = 5000
DECAY_VOLTS = 0.002
DECAY_SHARE = 0.02
# closest approach to the equilibrium, as a share of the starting distance
DECAY_DEPTH = 1e-9


def thermal_voltage(temp_c):
    """kT/q at a temperature in degrees C."""
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def write_device_current(v_sn, v_wbl, p):
    """Subthreshold current of MW (gate at VDD) into SN; it flows from the higher of WBL and SN."""
    source = max(v_wbl, v_sn)
    across = abs(v_wbl - v_sn)
    current = (p["I_S"] * math.exp((source - p["VDD"]) / (p["N_SUB"] * p["U_T"]))
               * (1.0 - math.exp(-across / p["U_T"])) * math.exp(p["LAMBDA_DIBL"] * across))
    return current if v_wbl > v_sn else -current


def junction_current(v_sn, p):
    """Leakage of SN's p+ junction from the n-well at VDD into SN, forward above VDD, and its conductance.

    G_JUNCTION is mostly the simulator's gmin across the junction, which the transistor runs carry too."""
    reverse = p["VDD"] - v_sn
    return p["I_JUNCTION"] * (1.0 - math.exp(-reverse / p["U_T"])) + p["G_JUNCTION"] * reverse


def sn_current(v_sn, v_wbl, p):
    """Net idle current into SN: MW's channel plus the junction."""
    return write_device_current(v_sn, v_wbl, p) + junction_current(v_sn, p)


def sn_slope(v_sn, v_wbl, p):
    """dV_SN/dt = I_in / C_SN."""
    return sn_current(v_sn, v_wbl, p) / p["C_SN"]


def sn_equilibrium(v_start, v_wbl, p):
    """Level where the idle current into SN is zero, on the side SN drifts to from v_start."""
    current = sn_current(v_start, v_wbl, p)
    if current == 0.0:
        return v_start
    direction = 1.0 if current > 0 else -1.0

    # scan in 10 mV steps for the sign change, then bisect
    limit = p["VDD"] + 1.0 if direction > 0 else -1.0
    low = v_start
    steps = int(abs(limit - v_start) / 0.01) + 1
    for _ in range(steps):
        high = low + direction * 0.01
        if sn_current(high, v_wbl, p) * direction <= 0.0:
            break
        low = high
    else:
        raise ValueError(f"no equilibrium of SN between {v_start:.3f} V and {limit:.3f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if sn_current(middle, v_wbl, p) * direction > 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sn_after(v_start, v_wbl, pause, p, max_steps=DECAY_STEPS):
    """V_SN after an idle pause: t = integral of C_SN / I_in dV, stepped toward the equilibrium.

    Steps are at most DECAY_VOLTS and at most DECAY_SHARE of the distance left, so they close on the
    equilibrium geometrically, where the time to reach it diverges."""
    if pause <= 0.0:
        return v_start
    v_end = sn_equilibrium(v_start, v_wbl, p)
    distance = abs(v_end - v_start)
    if distance == 0.0:
        return v_start
    direction = 1.0 if v_end > v_start else -1.0
    elapsed = 0.0
    v = v_start
    rate = 1.0 / abs(sn_current(v, v_wbl, p))
    for _ in range(max_steps):
        left = abs(v_end - v)
        if left <= distance * DECAY_DEPTH:
            return v_end
        step = min(DECAY_VOLTS, DECAY_SHARE * left)
        v_next = v + direction * step
        rate_next = 1.0 / abs(sn_current(v_next, v_wbl, p))
        # trapezoid of dt = C_SN dV / |I|
        segment = p["C_SN"] * step * 0.5 * (rate + rate_next)
        if elapsed + segment >= pause:
            return v + direction * step * (pause - elapsed) / segment
        elapsed += segment
        v, rate = v_next, rate_next
    raise ValueError(f"SN decay did not end within {max_steps} steps")


def time_to_reach(v_start, v_target, v_wbl, p, steps=1000):
    """Idle time for SN to move from v_start to v_target, or None if it never gets there."""
    if v_target == v_start:
        return 0.0
    v_end = sn_equilibrium(v_start, v_wbl, p)
    if not (min(v_start, v_end) < v_target < max(v_start, v_end)):
        return None
    elapsed = 0.0
    previous_v = v_start
    previous_rate = 1.0 / abs(sn_current(v_start, v_wbl, p))
    for step in range(1, steps + 1):
        v = v_start + (v_target - v_start) * step / steps
        rate = 1.0 / abs(sn_current(v, v_wbl, p))
        elapsed += p["C_SN"] * abs(v - previous_v) * 0.5 * (rate + previous_rate)
        previous_v, previous_rate = v, rate
    return elapsed


def written_level(data, p):
    """V_SN just after a write, with the write wordline's release coupling."""
    return p["V_WRITE_1"] if data else p["V_WRITE_0"]


def wbl_coupling(v_sn, v_wbl_from, v_wbl_to, p):
    """SN after its write bitline steps, through the WBL-SN wire capacitance."""
    return v_sn + p["K_WBL"] * (v_wbl_to - v_wbl_from)


def read_coupling(v_sn, p):
    """SN while its read wordline sits at V_RL: MR's gate capacitance to RWL couples it down."""
    return v_sn - p["K_RWL"] * (p["VDD"] - p["V_RL"])


def read_current(v_gate, p):
    """MR's current: K_READ (V_SN - V_RL - V_TN)^2 above threshold, exponential below (EKV interpolation)."""
    width = 2.0 * p["N_READ"] * p["U_T"]
    overdrive = v_gate - p["V_RL"] - p["V_TN"]
    if overdrive / width > 40.0:
        soft = overdrive / width
    else:
        soft = math.log1p(math.exp(overdrive / width))
    return p["K_READ"] * (width * soft) ** 2


def rbl_floor(others, ones, p):
    """Lowest RBL at the strobe: the other rows' 1s charge it back once it is a threshold below them.

    others is the level of the other rows' 1s and ones their count; RBL_FLOOR_HALF holds for the seven
    of a checkerboard, V_RBL_FLOOR_ONES for fifteen, and the floor moves with the 1s' level."""
    if ones == 0:
        return p["V_RBL_FLOOR_ZEROS"]
    share = math.log(ones / 7.0) / math.log(15.0 / 7.0)
    floor = p["V_RBL_FLOOR_HALF"] + share * (p["V_RBL_FLOOR_ONES"] - p["V_RBL_FLOOR_HALF"])
    return max(p["V_RBL_FLOOR_ZEROS"], floor + (others - p["V_WRITE_1"]))


def rbl_at_strobe(v_sn, others, ones, p):
    """RBL at SAE: VDD less MR's charge over C_RBL, no lower than the charge-back floor."""
    v_gate = read_coupling(v_sn, p)
    free = p["VDD"] + p["V_RBL_STEP"] - read_current(v_gate, p) * p["T_DEV"] / p["C_RBL"]
    floor = rbl_floor(others, ones, p)
    # join the two with a soft maximum
    return floor + p["V_FLOOR_SOFT"] * _softplus((free - floor) / p["V_FLOOR_SOFT"])


def _softplus(x):
    return x if x > 40.0 else math.log1p(math.exp(x))


def tap_voltage(tap, p):
    """VREF(k) = (0.50 + 0.03 k) VDD."""
    return (0.50 + 0.03 * tap) * p["VDD"]


def vref_settled(tap, previous_tap, elapsed, p):
    """VREF an elapsed time after the tap changed, through the ladder and multiplexer's RC."""
    target = tap_voltage(tap, p)
    return target + (tap_voltage(previous_tap, p) - target) * math.exp(-elapsed / p["TAU_VREF"])


def cref_at_strobe(vref, p):
    """C_REF at SAE: VREF as sampled, with the sampler's release step."""
    return vref + p["V_CREF_STEP"]


def noise_rms(p):
    """Comparator noise, estimate from .noise: the amplifier's input noise with kT/C on C_REF and C_RBL."""
    sampled = BOLTZMANN * (p["TEMP"] + 273.15) * (1.0 / p["C_REF"] + 1.0 / p["C_RBL"])
    return math.sqrt(p["V_NOISE_SA"] ** 2 + sampled)


def offset_sigma(sigma_vt_device):
    """Sense offset sigma from the input pair's threshold mismatch: two devices in series."""
    return math.sqrt(2.0) * sigma_vt_device


def reads_wrong(data, rbl, cref, v_os=0.0):
    """A 1 reads wrong when RBL stays at or above C_REF + V_os, a 0 when RBL falls to it or below."""
    if data:
        return rbl >= cref + v_os
    return rbl <= cref + v_os
