"""Parameter set: names, units and its file."""
import json
import math
import pathlib

# every parameter the model and the sequencer's behavioural bench read, in SI units
PARAMETER_UNITS = {
    "VDD": "V", "TEMP": "degC", "U_T": "V",
    "C_SN": "F", "I_S": "A", "N_SUB": "", "LAMBDA_DIBL": "1/V", "I_JUNCTION": "A", "G_JUNCTION": "S",
    "V_WRITE_1": "V", "V_WRITE_0": "V", "V_WRITE_1_SEQ": "V", "V_WRITE_0_SEQ": "V", "K_WBL": "",
    "V_RL": "V", "K_RWL": "",
    "K_READ": "A/V2", "V_TN": "V", "N_READ": "", "T_DEV": "s", "C_RBL": "F", "V_RBL_STEP": "V",
    "V_RBL_FLOOR_ONES": "V", "V_RBL_FLOOR_HALF": "V", "V_RBL_FLOOR_ZEROS": "V", "V_FLOOR_SOFT": "V",
    "C_REF": "F", "V_CREF_STEP": "V", "V_KICK": "V", "V_KICK_DIFF": "V", "V_OS": "V", "V_OS_SIGMA": "V",
    "V_NOISE_SA": "V", "V_NOISE": "V", "TAU_VREF": "s",
}


class ParameterError(Exception):
    """A parameter file that is missing, garbled or incomplete."""


def save_parameters(path, p, run):
    missing = [name for name in PARAMETER_UNITS if name not in p]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    record = {"run": run, "parameters": {name: p[name] for name in PARAMETER_UNITS}}
    pathlib.Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_parameters(path):
    """Return (parameters, run) from a model_params.json; anything missing or not finite raises."""
    try:
        record = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(record, dict) or "parameters" not in record or "run" not in record:
        raise ParameterError(f"{path}: no parameters or run")
    p = record["parameters"]
    missing = [name for name in PARAMETER_UNITS if name not in p]
    if missing:
        raise ParameterError(f"{path}: parameters missing: {', '.join(missing)}")
    for name in PARAMETER_UNITS:
        if not isinstance(p[name], (int, float)) or not math.isfinite(p[name]):
            raise ParameterError(f"{path}: {name} is not a finite number")
    return {name: float(p[name]) for name in PARAMETER_UNITS}, record["run"]
