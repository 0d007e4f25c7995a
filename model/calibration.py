# Calibration search and trimmed yield

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.core import CODES

BITS = 5
MIDDLE_CODE = 16
TARGET_PF = 420.0
LIMIT_PCT = 4.0
PERCENTILE = 99.73

# DC current into t that the charge pump can take once done
OFFSET_DONE_LIMIT_UA = 0.5

VRST_V = 0.60
VTHR_V = 0.937
CLOCK_MHZ = 10.0
RAMP_CYCLES = 52
RAMP_US = RAMP_CYCLES / CLOCK_MHZ

# C2 as designed, and the MIM corner's spread across parts
C2_NOMINAL_PF = 40.0
MIM_CORNER_SIGMA = 0.04
MIM_EXTREME = 0.12

DEFAULT_SEED = 20240

PARAMETER_KEYS = ("corner", "c2_pf", "i_ramp_ua", "g_out_us", "comp_offset_mv",
                  "frozen_noise_na", "in_vx_pa", "chain_offset_ua", "odac_step_sink_ua",
                  "odac_step_source_ua", "odac_full_sink_ua", "odac_full_source_ua")

# source: (field, meaning)
MISMATCH_SOURCES = {
    "factor_spread": ("sigma_ratio", "multiplication factor k, sigma/mean"),
    "ramp_mismatch": ("sigma_pct", "ramp current, sigma"),
    "comp_offset": ("sigma_mv", "comparator offset, sigma"),
    "frozen_noise": ("sigma_ratio", "rms frozen by the copier, sigma/mean over samples"),
    "copier_residual": ("value_na", "copier's residual offset as the ramp sees it"),
    "mim_base": ("sigma_pct", "base capacitor C, local MIM mismatch"),
    "mim_c2": ("sigma_pct", "C2, local MIM mismatch"),
    "chain_offset": ("sigma_ua", "chain's DC current into t at code 16, sigma"),
}


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class CalibrationInputs:
    corner: str
    ceq_map_pf: tuple
    c2_pf: float
    i_ramp_ua: float
    g_out_us: float
    comp_offset_mv: float
    frozen_noise_na: float
    in_vx_pa: float
    chain_offset_ua: float
    odac_step_sink_ua: float
    odac_step_source_ua: float
    odac_full_sink_ua: float
    odac_full_source_ua: float

    def __post_init__(self):
        values = np.asarray(self.ceq_map_pf, dtype=float)
        if values.shape != (CODES,):
            raise ValueError(f"ceq_map_pf holds {values.size} values, not {CODES}")
        if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise ValueError(f"ceq_map_pf must rise with the code: {values.round(2).tolist()}")
        object.__setattr__(self, "ceq_map_pf", tuple(float(value) for value in values))

    @classmethod
    def from_parameters(cls, params, ceq_map_pf):
        missing = [key for key in PARAMETER_KEYS if key not in params]
        if missing:
            raise ValueError(f"model parameters lack {', '.join(missing)}")
        return cls(
            corner=str(params["corner"]),
            ceq_map_pf=tuple(ceq_map_pf),
            c2_pf=float(params["c2_pf"]),
            i_ramp_ua=float(params["i_ramp_ua"]),
            g_out_us=float(params["g_out_us"]),
            comp_offset_mv=float(params["comp_offset_mv"]),
            frozen_noise_na=float(params["frozen_noise_na"]),
            in_vx_pa=float(params["in_vx_pa"]),
            chain_offset_ua=float(params["chain_offset_ua"]),
            odac_step_sink_ua=float(params["odac_step_sink_ua"]),
            odac_step_source_ua=float(params["odac_step_source_ua"]),
            odac_full_sink_ua=float(params["odac_full_sink_ua"]),
            odac_full_source_ua=float(params["odac_full_source_ua"]),
        )


@dataclass(frozen=True)
class Mismatch:
    corner: str
    factor_spread_ratio: float
    ramp_mismatch_pct: float
    comp_offset_mv: float
    frozen_noise_ratio: float
    copier_residual_na: float
    mim_base_pct: float
    mim_c2_pct: float
    chain_offset_ua: float


def load_mismatch(path, corner):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: mismatch file not found")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"{path}: not valid TOML ({error})") from error

    table = data.get(corner)
    if not isinstance(table, dict):
        raise MismatchError(f"{path}: no table for corner {corner}")

    values = {}
    for source, (name, meaning) in MISMATCH_SOURCES.items():
        key = f"{corner}.{source}"
        entry = table.get(source)
        if not isinstance(entry, dict):
            raise MismatchError(f"{path}: missing key {key} ({meaning})")
        if name not in entry:
            raise MismatchError(f"{path}: missing key {key}.{name} ({meaning})")
        value = entry[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise MismatchError(f"{path}: {key}.{name} = {value!r} is not a non-negative number")
        run = entry.get("run")
        if not isinstance(run, str) or not run.strip():
            raise MismatchError(f"{path}: missing key {key}.run")
        values[source] = float(value)

    return Mismatch(
        corner=corner,
        factor_spread_ratio=values["factor_spread"],
        ramp_mismatch_pct=values["ramp_mismatch"],
        comp_offset_mv=values["comp_offset"],
        frozen_noise_ratio=values["frozen_noise"],
        copier_residual_na=values["copier_residual"],
        mim_base_pct=values["mim_base"],
        mim_c2_pct=values["mim_c2"],
        chain_offset_ua=values["chain_offset"],
    )


def worst(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)


# Error terms of the trimmed capacitance

def residual_offset_ua(mismatch):
    # Apply the residual against the ramp, the same way as the output conductance's
    # loss, because only its magnitude is known and that is the worse sign.
    return -mismatch.copier_residual_na * 1e-3


def frozen_noise_ua(rng, draws, rms_na, spread_ratio=0.0):
    part_rms = rms_na * np.maximum(1.0 + spread_ratio * rng.standard_normal((draws, 1)), 0.0)
    return part_rms * 1e-3 * rng.standard_normal((draws, BITS))


def ramp_noise_ua(rng, draws, in_vx_pa, ramp_us=RAMP_US):
    # White current noise averaged over the ramp: rms of i_n / sqrt(2 T)
    rms_ua = in_vx_pa * 1e-6 / math.sqrt(2.0 * ramp_us * 1e-6)
    return rms_ua * rng.standard_normal((draws, BITS))


def ramp_mismatch(rng, draws, sigma_pct):
    return 1.0 + sigma_pct * 1e-2 * rng.standard_normal((draws, 1))


def comparator_offset_v(rng, draws, systematic_mv, sigma_mv):
    return (systematic_mv + sigma_mv * rng.standard_normal((draws, 1))) * 1e-3


def output_conductance(g_out_us, ctot_pf, ramp_us=RAMP_US):
    # Count the loss g (t - vrst) from vrst. The copier's level sits mid-ramp, so this
    # bounds the term rather than estimating it.
    decay = np.maximum(g_out_us * ramp_us / ctot_pf, 1e-12)
    return -np.expm1(-decay) / decay


def ramp_swing_v(current_ua, ctot_pf, g_out_us, ramp_us=RAMP_US):
    return current_ua * ramp_us / ctot_pf * output_conductance(g_out_us, ctot_pf, ramp_us)


def capacitor_mismatch(rng, draws, mismatch):
    base = 1.0 + mismatch.mim_base_pct * 1e-2 * rng.standard_normal((draws, 1))
    c2 = 1.0 + mismatch.mim_c2_pct * 1e-2 * rng.standard_normal(draws)
    return base, c2


def factor_mismatch(rng, draws, sigma_ratio):
    # Ceq is nearly all of C (1 + k), so the factor's spread moves the whole map
    return 1.0 + sigma_ratio * rng.standard_normal((draws, 1))


# Offset left once done

def offset_done_ua(offset_ua, inputs):
    # The comparator's offset in the offset search is not modelled.
    offset_ua = np.asarray(offset_ua, dtype=float)[..., np.newaxis]

    # Take each sign's codes as a straight line from code 1's step to full scale
    # at code 31, the two codes that the block simulation measures.
    sink = np.linspace(inputs.odac_step_sink_ua, inputs.odac_full_sink_ua, CODES - 1)
    source = np.linspace(inputs.odac_step_source_ua, inputs.odac_full_source_ua, CODES - 1)
    sink, source = np.insert(sink, 0, 0.0), np.insert(source, 0, 0.0)

    # sink a current into t and source one out of it, at the nearest code
    left = offset_ua + np.where(offset_ua > 0, -sink, source)
    nearest = np.argmin(np.abs(left), axis=-1)[..., np.newaxis]
    return np.take_along_axis(left, nearest, axis=-1)[..., 0]


# Search

def successive_approximation(maps_pf, c2_pf, current_ua, threshold_v, g_out_us):
    draws = maps_pf.shape[0]
    code = np.zeros(draws, dtype=int)
    rows = np.arange(draws)

    # try each bit from the top and keep it while t ends above the threshold
    for trial in range(BITS):
        trial_code = code | (1 << (BITS - 1 - trial))
        ctot_pf = maps_pf[rows, trial_code] + c2_pf
        t_end = VRST_V + ramp_swing_v(current_ua[:, trial], ctot_pf, g_out_us)
        code = np.where(t_end > threshold_v, trial_code, code)
    return code


def error_pct(ceq_pf):
    return (np.asarray(ceq_pf) / TARGET_PF - 1.0) * 100.0


# Parts

def draw_parts(rng, inputs, mismatch, draws, mim_scale=None):
    # move each part's map and C2
    nominal = np.asarray(inputs.ceq_map_pf)
    base, c2_ratio = capacitor_mismatch(rng, draws, mismatch)
    factor = factor_mismatch(rng, draws, mismatch.factor_spread_ratio)
    scale = np.ones((draws, 1)) if mim_scale is None else mim_scale.reshape(draws, 1)
    maps_pf = nominal[np.newaxis, :] * base * factor * scale
    c2_pf = inputs.c2_pf * c2_ratio * scale[:, 0]

    # add every current that the ramp integrates
    ramp_ua = inputs.i_ramp_ua * ramp_mismatch(rng, draws, mismatch.ramp_mismatch_pct)
    current_ua = (ramp_ua + residual_offset_ua(mismatch)
                  + frozen_noise_ua(rng, draws, inputs.frozen_noise_na, mismatch.frozen_noise_ratio)
                  + ramp_noise_ua(rng, draws, inputs.in_vx_pa))
    threshold_v = VTHR_V + comparator_offset_v(rng, draws, inputs.comp_offset_mv,
                                               mismatch.comp_offset_mv)[:, 0]
    return maps_pf, c2_pf, current_ua, threshold_v


def calibrate(rng, inputs, mismatch, draws, mim_scale=None, table=None):
    maps_pf, c2_pf, current_ua, threshold_v = draw_parts(rng, inputs, mismatch, draws, mim_scale)
    code = successive_approximation(maps_pf, c2_pf, current_ua, threshold_v, inputs.g_out_us)
    # read Ceq at the code found and at the middle code
    rows = np.arange(draws)
    trimmed = error_pct(maps_pf[rows, code])
    untrimmed = error_pct(maps_pf[:, MIDDLE_CODE])
    if table is None:
        return code, trimmed, untrimmed
    corrected_code = np.clip(code + np.asarray(table)[code], 0, CODES - 1)
    return code, trimmed, untrimmed, error_pct(maps_pf[rows, corrected_code])


# C2 correction

def mim_corner(inputs):
    return inputs.c2_pf / C2_NOMINAL_PF - 1.0


def correction_table(inputs):
    # Take the corner's own MIM out of the map, then find for each code the MIM corner
    # that puts Ctot on target there, within the kit's extremes.
    nominal = np.asarray(inputs.ceq_map_pf) / (1.0 + mim_corner(inputs))
    ctot_target_pf = TARGET_PF + C2_NOMINAL_PF
    mim = np.clip(ctot_target_pf / (nominal + C2_NOMINAL_PF) - 1.0, -MIM_EXTREME, MIM_EXTREME)

    # move by the one code that lands nearest 420 pF at that corner
    table = []
    for code in range(CODES):
        choices = [shift for shift in (-1, 0, 1) if 0 <= code + shift < CODES]
        errors = [abs((1.0 + mim[code]) * nominal[code + shift] - TARGET_PF) for shift in choices]
        table.append(choices[int(np.argmin(errors))])
    return table


def format_table(table):
    return " ".join(f"{shift:+d}" for shift in table)


# Draws

@dataclass(frozen=True)
class DrawResult:
    corner: str
    seed: int
    code: np.ndarray
    trimmed_pct: np.ndarray
    untrimmed_pct: np.ndarray
    table: tuple
    spread_trimmed_pct: np.ndarray
    spread_corrected_pct: np.ndarray
    offset_done_ua: np.ndarray


def run_draws(inputs, mismatch, draws=1000, seed=DEFAULT_SEED):
    if draws < 1:
        raise ValueError(f"draws must be positive, not {draws}")
    corner_stream, spread_stream, mim_stream, offset_stream = np.random.SeedSequence(seed).spawn(4)

    # parts at the corner
    code, trimmed, untrimmed = calibrate(np.random.default_rng(corner_stream), inputs,
                                         mismatch, draws)

    # parts across the MIM corner's spread, with and without the table
    table = correction_table(inputs)
    mim = MIM_CORNER_SIGMA * np.random.default_rng(mim_stream).standard_normal(draws)
    mim_scale = (1.0 + mim) / (1.0 + mim_corner(inputs))
    _, spread, _, corrected = calibrate(np.random.default_rng(spread_stream), inputs, mismatch,
                                        draws, mim_scale=mim_scale, table=table)

    # each part's chain offset, corrected at the nearest DAC code
    offset_ua = inputs.chain_offset_ua + mismatch.chain_offset_ua \
        * np.random.default_rng(offset_stream).standard_normal(draws)
    offset_done = offset_done_ua(offset_ua, inputs)

    return DrawResult(inputs.corner, seed, code, trimmed, untrimmed, tuple(table),
                      spread, corrected, offset_done)


def yield_figures(result):
    magnitude = np.abs(result.trimmed_pct)
    return {
        "yield_pct": float(np.mean(magnitude <= LIMIT_PCT) * 100.0),
        "trim_err_3sigma_pct": float(np.percentile(magnitude, PERCENTILE)),
        "trim_err_worst_pct": worst(result.trimmed_pct),
        "untrim_min_pct": float(np.min(result.untrimmed_pct)),
        "untrim_max_pct": float(np.max(result.untrimmed_pct)),
        "err_9973_pct": float(np.percentile(np.abs(result.spread_trimmed_pct), PERCENTILE)),
        "err_9973_corrected_pct": float(np.percentile(np.abs(result.spread_corrected_pct),
                                                      PERCENTILE)),
        "offset_done_3sigma_ua": float(np.percentile(np.abs(result.offset_done_ua), PERCENTILE)),
        "offset_done_yield_pct": float(np.mean(np.abs(result.offset_done_ua)
                                               <= OFFSET_DONE_LIMIT_UA) * 100.0),
    }


def write_draws(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "code", "trimmed_err_pct", "untrimmed_err_pct", "offset_done_ua"])
        for index, (code, trimmed, untrimmed, offset) in enumerate(
                zip(result.code, result.trimmed_pct, result.untrimmed_pct, result.offset_done_ua)):
            writer.writerow([index, int(code), f"{trimmed:.4f}", f"{untrimmed:.4f}", f"{offset:.4f}"])
    return path
