"""Parameters from the block runs."""
import math

from model import equations
from model.fitting import levenberg_marquardt

# storage levels the leakage fit covers; below it gate-induced drain leakage takes over, which no
# stored level reaches at the corners run
LEAK_FIT_LOW = 0.4
# read points whose discharge the square law must hold: MR stays saturated well above the floor
READ_FIT_MAX_DROP = 0.6


def fit_leakage(sweep_low, sweep_high, p):
    """I_S, N_SUB, LAMBDA_DIBL, I_JUNCTION and G_JUNCTION from SN's current at WBL = 0 and WBL = VDD."""
    vdd = p["VDD"]
    points = [(v, 0.0, i) for v, i in sweep_low if v >= LEAK_FIT_LOW]
    points += [(v, vdd, i) for v, i in sweep_high if v >= LEAK_FIT_LOW]
    scale = max(abs(i) for _, _, i in points)
    if scale <= 0.0:
        raise ValueError("the leakage sweeps hold no current")
    floor = 0.02 * scale

    def unpack(x):
        trial = dict(p)
        trial.update(I_S=scale * math.exp(x[0]), N_SUB=x[1], LAMBDA_DIBL=x[2], I_JUNCTION=scale * abs(x[3]),
                     G_JUNCTION=scale * abs(x[4]))
        return trial

    def residuals(x):
        trial = unpack(x)
        return [(equations.sn_current(v, wbl, trial) - i) / (abs(i) + floor) for v, wbl, i in points]

    # start from the channel current at mid level with WBL = VDD, less the junction at WBL = 0
    middle = min(sweep_high, key=lambda point: abs(point[0] - 0.6 * vdd))[0]
    high = dict(sweep_high)[middle]
    low = dict(sweep_low)[middle]
    start = [math.log(max(high - low, floor) / scale), 1.5, 0.3, max(low, floor) / scale, 0.1]
    x, rms = levenberg_marquardt(residuals, start)
    fitted = unpack(x)
    return {name: fitted[name] for name in ("I_S", "N_SUB", "LAMBDA_DIBL", "I_JUNCTION", "G_JUNCTION")}, rms


def fit_read(cases, p):
    """K_READ, V_TN and N_READ from RBL at the strobe against the idle level, other rows at 0."""
    points = [(case["sn_idle"], p["VDD"] + p["V_RBL_STEP"] - case["rbl"]) for case in cases
              if case["others"] == "zeros"]
    points = [(v, drop) for v, drop in points if drop < READ_FIT_MAX_DROP]
    if len(points) < 5:
        raise ValueError(f"{len(points)} read points below {READ_FIT_MAX_DROP} V of discharge, 5 needed")
    gain = p["T_DEV"] / p["C_RBL"]

    def unpack(x):
        trial = dict(p)
        trial.update(K_READ=1e-4 * math.exp(x[0]), V_TN=x[1], N_READ=abs(x[2]))
        return trial

    def residuals(x):
        trial = unpack(x)
        return [equations.read_current(equations.read_coupling(v, trial), trial) * gain - drop
                for v, drop in points]

    x, rms = levenberg_marquardt(residuals, [0.0, 0.6, 1.4])
    fitted = unpack(x)
    return {name: fitted[name] for name in ("K_READ", "V_TN", "N_READ")}, rms


def fit_floor(cases, p):
    """V_RBL_FLOOR_ONES, _HALF and _ZEROS and V_FLOOR_SOFT from the reads of strong cells."""
    groups = {"ones": 15, "half": 7, "zeros": 0}
    points = [(case["sn_idle"], groups[case["others"]], case["rbl"]) for case in cases]

    def unpack(x):
        return dict(p, V_RBL_FLOOR_ONES=x[0], V_RBL_FLOOR_HALF=x[1], V_RBL_FLOOR_ZEROS=x[2],
                    V_FLOOR_SOFT=abs(x[3]) + 1e-4)

    def residuals(x):
        trial = unpack(x)
        return [equations.rbl_at_strobe(v, trial["V_WRITE_1"], ones, trial) - rbl for v, ones, rbl in points]

    start = [min(rbl for _, ones, rbl in points if ones == count) for count in (15, 7, 0)] + [0.03]
    x, rms = levenberg_marquardt(residuals, start)
    fitted = unpack(x)
    return {name: fitted[name] for name in ("V_RBL_FLOOR_ONES", "V_RBL_FLOOR_HALF", "V_RBL_FLOOR_ZEROS",
                                            "V_FLOOR_SOFT")}, rms
