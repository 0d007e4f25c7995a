# Calibration search and trimmed yield

import csv
import math
import re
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


def frozen_noise_sigma_ua(rms_na, spread_ratio=0.0):
    # rms of a trial over the parts, each part's rms spread as frozen_noise_ua draws it
    return rms_na * 1e-3 * math.sqrt(1.0 + spread_ratio ** 2)


def ramp_noise_rms_ua(in_vx_pa, ramp_us=RAMP_US):
    # White current noise averaged over the ramp: rms of i_n / sqrt(2 T)
    return in_vx_pa * 1e-6 / math.sqrt(2.0 * ramp_us * 1e-6)


def ramp_noise_ua(rng, draws, in_vx_pa, ramp_us=RAMP_US):
    return ramp_noise_rms_ua(in_vx_pa, ramp_us) * rng.standard_normal((draws, BITS))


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
    return code, trimmed, untrimmed, error_pct(maps_pf[rows, apply_table(code, table)])


# C2 correction

SHIFTS = (-1, 0, 1)


class TableError(ValueError):
    pass


def mim_corner(inputs):
    return inputs.c2_pf / C2_NOMINAL_PF - 1.0


def shift_errors_pf(inputs):
    # Take the corner's own MIM out of the map, then find for each code the MIM corner
    # that puts Ctot on target there, within the kit's extremes.
    nominal = np.asarray(inputs.ceq_map_pf) / (1.0 + mim_corner(inputs))
    ctot_target_pf = TARGET_PF + C2_NOMINAL_PF
    mim = np.clip(ctot_target_pf / (nominal + C2_NOMINAL_PF) - 1.0, -MIM_EXTREME, MIM_EXTREME)

    # distance from 420 pF of each shifted code at that MIM corner
    errors = np.full((CODES, len(SHIFTS)), np.inf)
    for code in range(CODES):
        for column, shift in enumerate(SHIFTS):
            if 0 <= code + shift < CODES:
                errors[code, column] = abs((1.0 + mim[code]) * nominal[code + shift] - TARGET_PF)
    return errors


def correction_table(inputs):
    # move by the one code that lands nearest 420 pF at that corner
    errors = shift_errors_pf(inputs)
    return [SHIFTS[column] for column in np.argmin(errors, axis=1)]


def common_table(corners, rule="mean"):
    # The logic cannot tell the corner, so each code takes the shift whose mean (or
    # worst) distance from 420 pF over the corners' maps is least.
    if not corners:
        raise ValueError("no corners to derive the table from")
    errors = np.array([shift_errors_pf(inputs) for inputs in corners])
    if rule == "mean":
        score = np.mean(errors, axis=0)
    elif rule == "worst":
        score = np.max(errors, axis=0)
    else:
        raise ValueError(f"rule must be mean or worst, not {rule!r}")
    return [SHIFTS[column] for column in np.argmin(score, axis=1)]


def apply_table(code, table):
    code = np.asarray(code, dtype=int)
    return np.clip(code + np.asarray(table, dtype=int)[code], 0, CODES - 1)


def check_table(table, source="table"):
    table = list(table)
    if len(table) != CODES:
        raise TableError(f"{source}: {len(table)} shifts, not {CODES}")
    for code, shift in enumerate(table):
        if isinstance(shift, bool) or shift not in SHIFTS or not isinstance(shift, int):
            raise TableError(f"{source}: shift {shift!r} at code {code} is not -1, 0 or +1")
    return tuple(table)


# Between these two lines tokap_cal holds the table as two edges, and its testbench
# as one case item a code.
TABLE_BEGIN = "// begin C2 table"
TABLE_END = "// end C2 table"
TABLE_ITEM = re.compile(r"^\s*5'd(\d+)\s*:\s*kept\s*=\s*5'd(\d+)\s*;")
TABLE_EDGE = re.compile(r"^\s*localparam\s+int\s+(C2_RAISE_LAST|C2_LOWER_FIRST)\s*=\s*(-?\d+)\s*;")


def edges_table(raise_last, lower_first):
    return tuple(1 if code <= raise_last else -1 if code >= lower_first else 0
                 for code in range(CODES))


def table_edges(table):
    # The logic adds one up to one edge and takes one off from the other, so the
    # table must run from +1 through 0 to -1 and leave codes 0 and 31 in range.
    table = check_table(table)
    raise_last = table.count(1) - 1
    lower_first = CODES - table.count(-1)
    if edges_table(raise_last, lower_first) != table:
        raise TableError(f"table {format_table(table)} does not run from +1 through 0 to -1")
    if raise_last >= CODES - 1 or lower_first < 1:
        raise TableError(f"table {format_table(table)} moves a code out of 0 to {CODES - 1}")
    return raise_last, lower_first


def table_span(lines, path):
    # line numbers of the two markers, each found exactly once
    starts = [index for index, line in enumerate(lines) if line.strip() == TABLE_BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == TABLE_END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TableError(f"{path}: no single C2 table between '{TABLE_BEGIN}' and '{TABLE_END}'")
    return starts[0], ends[0]


def read_logic_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: logic source not found")
    lines = path.read_text().splitlines()
    start, end = table_span(lines, path)

    # read the case items or the two edges, each once
    kept, edges = {}, {}
    for line in lines[start + 1:end]:
        item, edge = TABLE_ITEM.match(line), TABLE_EDGE.match(line)
        if item:
            code = int(item.group(1))
            if code in kept:
                raise TableError(f"{path}: code {code} appears twice in the C2 table")
            kept[code] = int(item.group(2))
        elif edge:
            if edge.group(1) in edges:
                raise TableError(f"{path}: {edge.group(1)} appears twice in the C2 table")
            edges[edge.group(1)] = int(edge.group(2))
    if kept and edges:
        raise TableError(f"{path}: C2 table holds both case items and edges")

    if edges:
        missing = [name for name in ("C2_RAISE_LAST", "C2_LOWER_FIRST") if name not in edges]
        if missing:
            raise TableError(f"{path}: C2 table lacks {missing[0]}")
        table = edges_table(edges["C2_RAISE_LAST"], edges["C2_LOWER_FIRST"])
        table_edges(table)
        if table.count(1) - 1 != edges["C2_RAISE_LAST"] \
                or CODES - table.count(-1) != edges["C2_LOWER_FIRST"]:
            raise TableError(f"{path}: C2 table edges {edges} overlap or leave 0 to {CODES - 1}")
        return table

    missing = [code for code in range(CODES) if code not in kept]
    if missing:
        raise TableError(f"{path}: C2 table lacks code {missing[0]}")
    return check_table([kept[code] - code for code in range(CODES)], str(path))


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
    corrected_pct: np.ndarray
    spread_trimmed_pct: np.ndarray
    spread_corrected_pct: np.ndarray
    offset_done_ua: np.ndarray


def run_draws(inputs, mismatch, draws=1000, seed=DEFAULT_SEED, table=None):
    # Judge the given C2 table, or the corner's own without one. The table draws no
    # numbers, so both errors come from the very same parts.
    if draws < 1:
        raise ValueError(f"draws must be positive, not {draws}")
    table = check_table(correction_table(inputs) if table is None else table)
    corner_stream, spread_stream, mim_stream, offset_stream = np.random.SeedSequence(seed).spawn(4)

    # parts at the corner, with and without the table
    code, trimmed, untrimmed, corrected = calibrate(np.random.default_rng(corner_stream), inputs,
                                                    mismatch, draws, table=table)

    # parts across the MIM corner's spread, with and without the table
    mim = MIM_CORNER_SIGMA * np.random.default_rng(mim_stream).standard_normal(draws)
    mim_scale = (1.0 + mim) / (1.0 + mim_corner(inputs))
    _, spread, _, spread_corrected = calibrate(np.random.default_rng(spread_stream), inputs,
                                               mismatch, draws, mim_scale=mim_scale, table=table)

    # each part's chain offset, corrected at the nearest DAC code
    offset_ua = inputs.chain_offset_ua + mismatch.chain_offset_ua \
        * np.random.default_rng(offset_stream).standard_normal(draws)
    offset_done = offset_done_ua(offset_ua, inputs)

    return DrawResult(inputs.corner, seed, code, trimmed, untrimmed, table, corrected,
                      spread, spread_corrected, offset_done)


def percentile_pct(values):
    return float(np.percentile(np.abs(values), PERCENTILE))


def yield_figures(result):
    # The plain names keep the code that the logic keeps, after its C2 table
    return {
        "yield_pct": float(np.mean(np.abs(result.corrected_pct) <= LIMIT_PCT) * 100.0),
        "yield_without_table_pct": float(np.mean(np.abs(result.trimmed_pct) <= LIMIT_PCT) * 100.0),
        "trim_err_3sigma_pct": percentile_pct(result.corrected_pct),
        "trim_err_3sigma_without_table_pct": percentile_pct(result.trimmed_pct),
        "trim_err_worst_pct": worst(result.corrected_pct),
        "trim_err_worst_without_table_pct": worst(result.trimmed_pct),
        "trim_err_mean_pct": float(np.mean(result.corrected_pct)),
        "trim_err_mean_without_table_pct": float(np.mean(result.trimmed_pct)),
        "c2_moved_pct": float(np.mean(np.asarray(result.table)[result.code] != 0) * 100.0),
        "untrim_min_pct": float(np.min(result.untrimmed_pct)),
        "untrim_max_pct": float(np.max(result.untrimmed_pct)),
        "err_9973_pct": percentile_pct(result.spread_corrected_pct),
        "err_9973_without_table_pct": percentile_pct(result.spread_trimmed_pct),
        "offset_done_3sigma_ua": percentile_pct(result.offset_done_ua),
        "offset_done_yield_pct": float(np.mean(np.abs(result.offset_done_ua)
                                               <= OFFSET_DONE_LIMIT_UA) * 100.0),
    }


def write_draws(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "code_found", "code_kept", "trimmed_err_pct",
                         "trimmed_without_table_err_pct", "untrimmed_err_pct", "offset_done_ua"])
        kept = apply_table(result.code, result.table)
        for index, row in enumerate(zip(result.code, kept, result.corrected_pct, result.trimmed_pct,
                                        result.untrimmed_pct, result.offset_done_ua)):
            code, code_kept, corrected, trimmed, untrimmed, offset = row
            writer.writerow([index, int(code), int(code_kept), f"{corrected:.4f}", f"{trimmed:.4f}",
                             f"{untrimmed:.4f}", f"{offset:.4f}"])
    return path


# Error budget in Ceq terms

# ramp current that vthr was set for
RAMP_UA = 30.0

SIGMAS = 3.0

# The model carries neither of these lines, so the totals take them at the
# architecture's budget, already in Ceq terms.
UNMODELLED_BUDGET_PCT = {
    "release": 0.16,
    "ramp_capacitance": 0.22,
}


# pct is the line's size, 3 sigma or the extreme. shift_pct is the signed move of Ceq
# that the draws apply to every part, zero for a term drawn with zero mean.
@dataclass(frozen=True)
class BudgetTerm:
    name: str
    pct: float
    random: bool
    modelled: bool = True
    shift_pct: float = 0.0


def ctot_ratio(inputs):
    # An error in the ramp's judgement of Ctot moves Ceq by Ctot/Ceq times as much
    return (TARGET_PF + inputs.c2_pf) / TARGET_PF


def judgement_pct(inputs, fraction):
    return fraction * ctot_ratio(inputs) * 100.0


def step_at_target_pf(ceq_map_pf):
    # step between the two codes either side of 420 pF, or the nearer end's
    values = np.asarray(ceq_map_pf, dtype=float)
    upper = int(np.clip(np.searchsorted(values, TARGET_PF), 1, CODES - 1))
    return float(values[upper] - values[upper - 1])


def threshold_ctot_pf():
    # the Ctot at which the design's ramp ends exactly on vthr
    return RAMP_UA * RAMP_US / (VTHR_V - VRST_V)


def centring_pct(step_pf):
    # distance from 420 pF of the middle of the step that the threshold selects
    middle_pf = threshold_ctot_pf() - C2_NOMINAL_PF - step_pf / 2.0
    return (middle_pf / TARGET_PF - 1.0) * 100.0


def c2_error_pct(c2_pf):
    # The search sets Ctot, so Ceq absorbs C2's error one for one, in pF
    return -(c2_pf - C2_NOMINAL_PF) / TARGET_PF * 100.0


def mim_scale(inputs, mim):
    return (1.0 + mim) / (1.0 + mim_corner(inputs))


def nominal_code(inputs, mismatch, scale=1.0):
    # search a part without mismatch or noise, as the draws search theirs
    maps_pf = np.asarray(inputs.ceq_map_pf)[np.newaxis, :] * scale
    c2_pf = np.array([inputs.c2_pf * scale])
    current_ua = np.full((1, BITS), inputs.i_ramp_ua + residual_offset_ua(mismatch))
    threshold_v = np.array([VTHR_V + inputs.comp_offset_mv * 1e-3])
    return int(successive_approximation(maps_pf, c2_pf, current_ua, threshold_v,
                                        inputs.g_out_us)[0])


def c2_corrected_pct(inputs, mismatch, table, scale=1.0):
    # add the step that the table makes from the code found
    maps_pf = np.asarray(inputs.ceq_map_pf) * scale
    code = nominal_code(inputs, mismatch, scale)
    kept = int(apply_table(code, table))
    return c2_error_pct(inputs.c2_pf * scale) + (maps_pf[kept] - maps_pf[code]) / TARGET_PF * 100.0


def budget_terms(inputs, mismatch):
    ctot_pf = TARGET_PF + inputs.c2_pf
    step_pf = step_at_target_pf(inputs.ceq_map_pf)
    swing_v = VTHR_V - VRST_V

    # quantisation and C2, already in pF of Ceq
    centring = centring_pct(step_pf)
    c2 = c2_error_pct(inputs.c2_pf)
    terms = [
        BudgetTerm("quantisation", step_pf / 2.0 / TARGET_PF * 100.0 + abs(centring),
                   random=False, shift_pct=centring),
        BudgetTerm("c2", abs(c2), random=False, shift_pct=c2),
    ]

    # Errors of the ramp's judgement of Ctot, each signed as it moves Ceq. The draws
    # apply the residual at its worse sign, so it shifts every part although the
    # architecture counts it as random.
    frozen_ua = frozen_noise_sigma_ua(inputs.frozen_noise_na, mismatch.frozen_noise_ratio)
    judged = [
        ("residual", residual_offset_ua(mismatch) / inputs.i_ramp_ua, True, True),
        ("frozen", SIGMAS * frozen_ua / inputs.i_ramp_ua, True, False),
        ("ramp_noise", SIGMAS * ramp_noise_rms_ua(inputs.in_vx_pa) / inputs.i_ramp_ua, True, False),
        ("ramp_mismatch", SIGMAS * mismatch.ramp_mismatch_pct * 1e-2, True, False),
        ("ramp_corner", inputs.i_ramp_ua / RAMP_UA - 1.0, False, True),
        ("comp", SIGMAS * mismatch.comp_offset_mv * 1e-3 / swing_v, True, False),
        ("comp_mean", -inputs.comp_offset_mv * 1e-3 / swing_v, False, True),
        ("g_out", output_conductance(inputs.g_out_us, ctot_pf) - 1.0, False, True),
    ]
    for name, fraction, random, fixed in judged:
        pct = judgement_pct(inputs, fraction)
        terms.append(BudgetTerm(name, abs(pct), random, shift_pct=pct if fixed else 0.0))

    terms += [BudgetTerm(name, pct, random=False, modelled=False)
              for name, pct in UNMODELLED_BUDGET_PCT.items()]
    return terms


def budget_totals(terms):
    random = math.sqrt(sum(term.pct ** 2 for term in terms if term.random))
    systematic = sum(term.pct for term in terms if not term.random)
    return random, systematic, random + systematic


def mim_extreme_totals(inputs, mismatch, terms, table):
    # Take the quantisation as uniform over one step and C2 at the kit's MIM extreme,
    # on this corner's map moved to that extreme, and keep the worse extreme.
    random, _, _ = budget_totals(terms)
    rest = sum(term.pct for term in terms
               if not term.random and term.name not in ("quantisation", "c2"))
    worst_without, worst_with = 0.0, 0.0
    for mim in (-MIM_EXTREME, MIM_EXTREME):
        scale = mim_scale(inputs, mim)
        step_pf = step_at_target_pf(np.asarray(inputs.ceq_map_pf) * scale)
        uniform = SIGMAS * step_pf / math.sqrt(12.0) / TARGET_PF * 100.0
        spread = math.hypot(random, uniform) + rest + abs(centring_pct(step_pf))
        worst_without = max(worst_without,
                            spread + abs(c2_error_pct(inputs.c2_pf * scale)))
        worst_with = max(worst_with,
                         spread + abs(c2_corrected_pct(inputs, mismatch, table, scale)))
    return worst_without, worst_with


def budget_figures(inputs, mismatch, table=None):
    # The plain names keep the code that the C2 table makes of the code found, as the
    # logic does; those named without_table take C2 as the architecture adds it.
    table = check_table(correction_table(inputs) if table is None else table)
    terms = budget_terms(inputs, mismatch)
    figures = {f"term_{term.name}_pct": term.pct for term in terms if term.modelled}
    figures["term_c2_without_table_pct"] = figures.pop("term_c2_pct")

    extremes = [mim_scale(inputs, mim) for mim in (-MIM_EXTREME, MIM_EXTREME)]
    figures["term_c2_pct"] = abs(c2_corrected_pct(inputs, mismatch, table))
    figures["term_c2_extreme_without_table_pct"] = max(abs(c2_error_pct(inputs.c2_pf * scale))
                                         for scale in extremes)
    figures["term_c2_extreme_pct"] = max(
        abs(c2_corrected_pct(inputs, mismatch, table, scale)) for scale in extremes)

    random, systematic, total = budget_totals(terms)
    figures["budget_shift_pct"] = sum(term.shift_pct for term in terms if term.modelled)
    figures["budget_random_pct"] = random
    figures["budget_systematic_pct"] = systematic
    figures["budget_total_without_table_pct"] = total
    figures["budget_total_pct"] = total - figures["term_c2_without_table_pct"] \
        + figures["term_c2_pct"]
    without, corrected = mim_extreme_totals(inputs, mismatch, terms, table)
    figures["budget_mim_extreme_without_table_pct"] = without
    figures["budget_mim_extreme_pct"] = corrected
    return figures
