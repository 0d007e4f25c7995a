# Calibration model tests

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model.calibration import (BITS, CODES, TARGET_PF, CalibrationInputs, Mismatch,
                               MismatchError, TableError, apply_table, calibrate, common_table,
                               correction_table, frozen_noise_ua, load_mismatch, offset_done_ua,
                               edges_table, read_logic_table, run_draws,
                               successive_approximation, table_edges, worst, write_draws,
                               yield_figures)
from model.core import trim_map
from model.parameters import load_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MISMATCH = ROOT / "model" / "mismatch.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# the model bench's parameters of the sign-off of 5dd1d43, one folder a corner
SIGNOFF_RUNS = CASES / "model_runs"
LOGIC = ROOT / "rtl" / "tokap_cal.sv"
LOGIC_BENCH = ROOT / "rtl" / "tokap_cal_tb.sv"

# the design equation's map, 331 to 509 pF
PLAN_MAP = np.linspace(331.0, 509.0, CODES)
STEP_PF = PLAN_MAP[1] - PLAN_MAP[0]
NO_MISMATCH = Mismatch("tt", 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)

# offset DAC steps as the logic testbench models them, each full scale exactly 31 steps
SINK_UA = 0.37
SOURCE_UA = 0.41
DAC_KEYS = {"odac_step_sink_ua": SINK_UA, "odac_step_source_ua": SOURCE_UA,
            "odac_full_sink_ua": 31 * SINK_UA, "odac_full_source_ua": 31 * SOURCE_UA}


def ideal_inputs(ceq_map_pf=PLAN_MAP, i_ramp_ua=30.0, chain_offset_ua=0.15):
    return CalibrationInputs(corner="tt", ceq_map_pf=tuple(ceq_map_pf), c2_pf=40.0,
                             i_ramp_ua=i_ramp_ua, g_out_us=0.0, comp_offset_mv=0.0,
                             frozen_noise_na=0.0, in_vx_pa=0.0,
                             chain_offset_ua=chain_offset_ua, **DAC_KEYS)


def search_one(ceq_map_pf, i_ramp_ua=30.0):
    maps = np.asarray(ceq_map_pf, dtype=float)[np.newaxis, :]
    current = np.full((1, BITS), i_ramp_ua)
    return int(successive_approximation(maps, np.array([40.0]), current, np.array([0.937]),
                                        0.0)[0])


def test_ideal_capacitor_within_half_step():
    # Allow 1% of a step for vthr's rounding to 0.937 V
    for shift_pf in np.linspace(-60.0, 60.0, 41):
        ceq_map = PLAN_MAP + shift_pf
        code = search_one(ceq_map)
        print(f"shift {shift_pf:+.1f} pF: code {code}, Ceq {ceq_map[code]:.2f} pF")
        assert abs(ceq_map[code] - TARGET_PF) <= 0.51 * STEP_PF


def test_shifted_map_lands_on_expected_code():
    base = search_one(PLAN_MAP)
    assert base == 16
    for steps in (-5, -3, 2, 6):
        code = search_one(PLAN_MAP - steps * STEP_PF)
        print(f"map moved by {-steps:+d} steps: code {code}")
        assert code == base + steps

    # a map moved by a known part of a step lands on the code nearest 420 pF
    ceq_map = PLAN_MAP + 10.0
    assert search_one(ceq_map) == int(np.argmin(np.abs(ceq_map - TARGET_PF)))


def test_ramp_current_error_raises_capacitance():
    rng = np.random.default_rng(1)
    _, nominal, _ = calibrate(rng, ideal_inputs(), NO_MISMATCH, 1)
    _, high, _ = calibrate(rng, ideal_inputs(i_ramp_ua=30.0 * 1.03), NO_MISMATCH, 1)
    print(f"ramp +3%: trimmed error {nominal[0]:+.2f}% -> {high[0]:+.2f}%")

    # The search trims Ctot, so 3% more ramp shows as 3% of 460 pF more Ceq
    expected = 3.0 * 460.0 / 420.0
    assert high[0] - nominal[0] == pytest.approx(expected, abs=STEP_PF / TARGET_PF * 100.0)


def test_frozen_noise_rms():
    draws = frozen_noise_ua(np.random.default_rng(7), 2000, 130.0)
    rms_na = float(np.sqrt(np.mean(draws ** 2))) * 1e3
    print(f"frozen noise: {rms_na:.1f} nA rms over {draws.size} trials, 130 nA given")
    assert draws.shape == (2000, BITS)
    assert rms_na == pytest.approx(130.0, rel=0.1)


def test_offset_of_whole_steps_leaves_nothing():
    inputs = ideal_inputs()
    steps = np.array([0, 1, 5, 16, 30, 31])
    sunk = offset_done_ua(steps * SINK_UA, inputs)
    sourced = offset_done_ua(-steps * SOURCE_UA, inputs)
    print(f"left after whole steps: sink {sunk}, source {sourced}")
    assert np.allclose(sunk, 0.0, atol=1e-12)
    assert np.allclose(sourced, 0.0, atol=1e-12)


def test_offset_beyond_full_scale_leaves_the_excess():
    inputs = ideal_inputs()
    left = offset_done_ua([31 * SINK_UA + 0.8, -(31 * SOURCE_UA + 0.6)], inputs)
    print(f"left beyond full scale: {left}")
    assert left == pytest.approx([0.8, -0.6], abs=1e-12)


def test_offset_uses_each_sign_own_step():
    # Three source steps sunk leave 3 (0.41 - 0.37) = 0.12 uA, and three sink
    # steps sourced are overcorrected by as much, both +0.12 uA.
    inputs = ideal_inputs()
    left = offset_done_ua([3 * SOURCE_UA, -3 * SINK_UA], inputs)
    print(f"left with unequal steps: {left}")
    assert left == pytest.approx([0.12, 0.12], abs=1e-12)

    # 1.0 uA is nearest 3 sink steps (1.11 uA), and -1.0 uA 2 source steps (0.82 uA)
    left = offset_done_ua([1.0, -1.0], inputs)
    assert left == pytest.approx([-0.11, -0.18], abs=1e-12)


def test_offset_in_range_left_within_half_step():
    inputs = ideal_inputs()
    offset = np.linspace(-31 * SOURCE_UA, 31 * SINK_UA, 2001)
    left = offset_done_ua(offset, inputs)
    half = np.where(offset > 0, SINK_UA, SOURCE_UA) / 2
    print(f"largest left in range: {np.max(np.abs(left)):.4f} uA")
    assert np.all(np.abs(left) <= half + 1e-12)


def test_worst_in_both_orders():
    assert worst([-3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0]) == -3.0
    assert worst([3.0, -2.0]) == 3.0
    assert worst([-2.0, 3.0]) == 3.0


def test_missing_mismatch_key():
    path = CASES / "calibration_missing_key.toml"
    with pytest.raises(MismatchError, match=r"calibration_missing_key\.toml.*tt\.comp_offset"):
        load_mismatch(path, "tt")


def test_garbled_mismatch_value():
    path = CASES / "calibration_garbled.toml"
    with pytest.raises(MismatchError,
                       match=r"calibration_garbled\.toml.*tt\.ramp_mismatch\.sigma_pct"):
        load_mismatch(path, "tt")


def test_missing_mismatch_file_and_corner():
    with pytest.raises(MismatchError, match=r"calibration_absent\.toml"):
        load_mismatch(CASES / "calibration_absent.toml", "tt")
    with pytest.raises(MismatchError, match=r"mismatch\.toml.*corner nocorner"):
        load_mismatch(MISMATCH, "nocorner")


@pytest.mark.parametrize("corner", CORNERS)
def test_project_mismatch_file(corner):
    mismatch = load_mismatch(MISMATCH, corner)
    print(f"{corner}: {mismatch}")
    assert mismatch.corner == corner
    assert mismatch.chain_offset_ua > 0


def test_correction_table_moves_ends_only():
    table = correction_table(ideal_inputs())
    print("table:", table)
    assert len(table) == CODES
    assert set(table) <= {-1, 0, 1}
    assert table[0] == 1 and table[-1] == -1
    assert table[15] == 0 and table[16] == 0


def test_draws_are_seeded():
    inputs = ideal_inputs()
    first = yield_figures(run_draws(inputs, NO_MISMATCH, draws=200, seed=3))
    second = yield_figures(run_draws(inputs, NO_MISMATCH, draws=200, seed=3))
    print(first)
    assert first == second
    assert first["yield_without_table_pct"] == 100.0

    # 0.15 uA is less than half a sink step, so code 0 leaves all of it
    assert first["offset_done_3sigma_ua"] == pytest.approx(0.15)
    assert first["offset_done_yield_pct"] == 100.0


def test_parameters_and_draw_file(tmp_path):
    params = {"corner": "tt", "c2_pf": 40.0, "i_ramp_ua": 30.0, "g_out_us": 0.3,
              "comp_offset_mv": 0.0, "frozen_noise_na": 130.0, "chain_offset_ua": 0.15,
              **DAC_KEYS}
    with pytest.raises(ValueError, match="in_vx_pa"):
        CalibrationInputs.from_parameters(params, PLAN_MAP)

    inputs = CalibrationInputs.from_parameters(dict(params, in_vx_pa=40.0), PLAN_MAP)
    result = run_draws(inputs, load_mismatch(MISMATCH, "tt"), draws=50)
    path = write_draws(result, tmp_path / "draws.csv")
    lines = path.read_text().splitlines()
    print(f"{path.name}: {len(lines)} lines, first {lines[1]}")
    assert lines[0] == ("draw,code_found,code_kept,trimmed_err_pct,trimmed_without_table_err_pct,"
                        "untrimmed_err_pct,offset_done_ua")
    assert len(lines) == 51


# C2 table over the three corners

def signoff_inputs():
    inputs = []
    for corner in CORNERS:
        params = load_parameters(SIGNOFF_RUNS / corner / "model_params.json")
        inputs.append(CalibrationInputs.from_parameters(params, trim_map(params)))
    return inputs


def test_common_table_shape():
    table = common_table(signoff_inputs())
    print("common table:", table)
    assert len(table) == CODES
    assert set(table) <= {-1, 0, 1}

    # +1 at the bottom, 0 in the middle, -1 at the top, in that order
    assert table[0] == 1 and table[-1] == -1
    assert all(shift == 0 for shift in table[7:18])
    assert list(table) == sorted(table, reverse=True)


def test_common_table_rules_agree():
    inputs = signoff_inputs()
    assert common_table(inputs, "mean") == common_table(inputs, "worst")
    with pytest.raises(ValueError, match="rule"):
        common_table(inputs, "median")
    with pytest.raises(ValueError, match="no corners"):
        common_table([])


def test_common_table_of_one_corner_is_its_own():
    for inputs in signoff_inputs():
        assert common_table([inputs]) == correction_table(inputs)


def test_logic_holds_the_derived_table():
    table = tuple(common_table(signoff_inputs()))
    print("tokap_cal:", read_logic_table(LOGIC))
    assert read_logic_table(LOGIC) == table
    assert read_logic_table(LOGIC_BENCH) == table


def written(tmp_path, lines):
    path = tmp_path / "table.sv"
    path.write_text("\n".join(["    // begin C2 table", *lines, "    // end C2 table", ""]))
    return path


def test_logic_table_reader_takes_case_items(tmp_path):
    items = [f"            5'd{code}: kept = 5'd{code};" for code in range(CODES)]
    assert read_logic_table(written(tmp_path, items)) == (0,) * CODES
    with pytest.raises(TableError, match="lacks code 5"):
        read_logic_table(written(tmp_path, items[:5] + items[6:]))
    with pytest.raises(TableError, match="twice"):
        read_logic_table(written(tmp_path, items + items[:1]))
    with pytest.raises(TableError, match="code 9 is not -1, 0 or \\+1"):
        read_logic_table(written(tmp_path, items[:9] + ["            5'd9: kept = 5'd11;"]
                                 + items[10:]))
    path = tmp_path / "bare.sv"
    path.write_text("module bare; endmodule\n")
    with pytest.raises(TableError, match="no single C2 table"):
        read_logic_table(path)


def test_logic_table_reader_takes_edges(tmp_path):
    def edges(raise_last, lower_first):
        return [f"    localparam int C2_RAISE_LAST = {raise_last};",
                f"    localparam int C2_LOWER_FIRST = {lower_first};"]

    table = read_logic_table(written(tmp_path, edges(6, 18)))
    print("edges 6 and 18:", table)
    assert table == (1,) * 7 + (0,) * 11 + (-1,) * 14
    assert read_logic_table(written(tmp_path, edges(-1, CODES))) == (0,) * CODES
    with pytest.raises(TableError, match="lacks C2_LOWER_FIRST"):
        read_logic_table(written(tmp_path, edges(6, 18)[:1]))
    with pytest.raises(TableError, match="out of 0 to 31"):
        read_logic_table(written(tmp_path, edges(31, CODES)))
    with pytest.raises(TableError, match="overlap"):
        read_logic_table(written(tmp_path, edges(20, 18)))
    with pytest.raises(TableError, match="both"):
        read_logic_table(written(tmp_path, edges(6, 18) + ["            5'd0: kept = 5'd1;"]))


def test_table_edges_round_trip():
    table = tuple(common_table(signoff_inputs()))
    raise_last, lower_first = table_edges(table)
    print(f"edges: raise up to {raise_last}, lower from {lower_first}")
    assert edges_table(raise_last, lower_first) == table
    with pytest.raises(TableError, match="does not run"):
        table_edges([0, 1] + [0] * (CODES - 2))


def test_apply_table_clips_to_the_codes():
    table = [-1] + [0] * (CODES - 2) + [1]
    assert apply_table([0, 5, CODES - 1], table).tolist() == [0, 5, CODES - 1]


def test_table_leaves_the_parts_alone():
    # The same seed gives the same parts with or without a table
    inputs = signoff_inputs()[1]
    mismatch = load_mismatch(MISMATCH, "ss_cold")
    own = run_draws(inputs, mismatch, draws=300, seed=5)
    none = run_draws(inputs, mismatch, draws=300, seed=5, table=[0] * CODES)
    assert np.array_equal(own.trimmed_pct, none.trimmed_pct)
    assert np.array_equal(none.corrected_pct, none.trimmed_pct)
    assert np.array_equal(own.spread_trimmed_pct, none.spread_trimmed_pct)


def test_frozen_noise_in_the_search():
    inputs = signoff_inputs()[0]
    mismatch = load_mismatch(MISMATCH, "tt")
    noisy = yield_figures(run_draws(inputs, mismatch, draws=1000))
    quiet = yield_figures(run_draws(dataclasses.replace(inputs, frozen_noise_na=1e-6), mismatch,
                                    draws=1000))
    print(f"3 sigma with frozen noise {noisy['trim_err_3sigma_without_table_pct']:.2f}%, "
          f"without {quiet['trim_err_3sigma_without_table_pct']:.2f}%")
    assert noisy["trim_err_3sigma_without_table_pct"] > quiet["trim_err_3sigma_without_table_pct"] + 0.5


def test_common_table_lowers_the_worst_corner():
    inputs = signoff_inputs()
    table = common_table(inputs)
    figures = {}
    for corner in inputs:
        result = run_draws(corner, load_mismatch(MISMATCH, corner.corner), draws=1000, table=table)
        figures[corner.corner] = yield_figures(result)
        print(corner.corner, {key: round(value, 3) for key, value in figures[corner.corner].items()
                              if key.startswith(("trim_err_3sigma", "yield"))})
    without = max(values["trim_err_3sigma_without_table_pct"] for values in figures.values())
    with_table = max(values["trim_err_3sigma_pct"] for values in figures.values())
    assert with_table < without
    assert figures["ss_cold"]["yield_pct"] >= figures["ss_cold"]["yield_without_table_pct"]
