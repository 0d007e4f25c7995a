# Model parameters from block simulations

import json
import math
from pathlib import Path

# key: unit or meaning, in the order the file is written
KEYS = {
    "corner": "corner name",
    "c_base_pf": "pF",
    "c_t_pf": "pF",
    "k_code0": "current gain",
    "k_code31": "current gain",
    "chain_pole_mhz": "MHz",
    "gmo_us": "uS",
    "g_out_us": "uS",
    "c2_pf": "pF",
    "r_kohm": "kOhm",
    "i_ramp_ua": "uA",
    "comp_offset_mv": "mV",
    "in_vx_pa": "pA/rtHz",
    "frozen_noise_na": "nA rms",
    "odac_step_sink_ua": "uA",
    "odac_step_source_ua": "uA",
    "odac_full_sink_ua": "uA",
    "odac_full_source_ua": "uA",
    "chain_offset_ua": "uA into t",
}

# Every figure but the two offsets is a magnitude, so a sign or a zero there
# means a wrong measurement rather than a design to model.
SIGNED = {"comp_offset_mv", "chain_offset_ua"}


class ParameterError(ValueError):
    pass


def _check(path, data):
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected one JSON object of parameters, found {type(data).__name__}")

    unknown = [key for key in data if key not in KEYS]
    if unknown:
        raise ParameterError(f"{path}: unknown key {unknown[0]}")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ParameterError(f"{path}: missing key {missing[0]}")

    corner = data["corner"]
    if not isinstance(corner, str) or not corner.strip():
        raise ParameterError(f"{path}: key corner must be a corner name, found {corner!r}")

    for key in KEYS:
        if key == "corner":
            continue
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: key {key} must be a finite number in {KEYS[key]}, found {value!r}")
        if key not in SIGNED and value <= 0:
            raise ParameterError(f"{path}: key {key} must be positive, found {value!r}")

    # reject a DAC whose full scale is no larger than its step
    for sign in ("sink", "source"):
        step, full = data[f"odac_step_{sign}_ua"], data[f"odac_full_{sign}_ua"]
        if full <= step:
            raise ParameterError(f"{path}: odac_full_{sign}_ua = {full!r} must exceed "
                                 f"odac_step_{sign}_ua = {step!r}")

    return {key: (data[key] if key == "corner" else float(data[key])) for key in KEYS}


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: parameter file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from error
    return _check(path, data)


def write_parameters(path, values):
    path = Path(path)
    checked = _check(path, values)
    path.write_text(json.dumps(checked, indent=2) + "\n")
    return path
