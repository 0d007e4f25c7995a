# Error budget tests

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model.calibration import (TARGET_PF, BudgetTerm, CalibrationInputs, budget_figures,
                               budget_terms, budget_totals, ctot_ratio, load_mismatch,
                               read_logic_table, run_draws)
from model.core import trim_map
from model.parameters import load_parameters

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "tests" / "cases" / "model_runs"
MISMATCH = ROOT / "model" / "mismatch.toml"
LOGIC = ROOT / "rtl" / "tokap_cal.sv"
CORNERS = ("tt", "ss_cold", "ff_hot")
JUDGED = ("residual", "frozen", "ramp_noise", "ramp_mismatch", "ramp_corner", "comp",
          "comp_mean", "g_out")


def corner_inputs(corner):
    params = load_parameters(RUNS / corner / "model_params.json")
    inputs = CalibrationInputs.from_parameters(params, trim_map(params))
    return inputs, load_mismatch(MISMATCH, corner)


def by_name(terms):
    return {term.name: term for term in terms}


@pytest.mark.parametrize("corner", CORNERS)
def test_judged_terms_scale_by_ctot_over_ceq(corner):
    inputs, mismatch = corner_inputs(corner)
    terms = by_name(budget_terms(inputs, mismatch))

    # the residual against the ramp, moved by Ctot/Ceq
    ratio = (TARGET_PF + inputs.c2_pf) / TARGET_PF
    expected = mismatch.copier_residual_na * 1e-3 / inputs.i_ramp_ua * 100.0 * ratio
    print(f"{corner}: Ctot/Ceq {ratio:.4f}, residual {terms['residual'].pct:.3f}%")
    assert ctot_ratio(inputs) == pytest.approx(ratio)
    assert terms["residual"].pct == pytest.approx(expected, rel=1e-12)

    # Without C2 every judged term is its fraction of Ceq alone
    bare = by_name(budget_terms(dataclasses.replace(inputs, c2_pf=1e-9), mismatch))
    for name in ("residual", "frozen", "ramp_noise", "ramp_mismatch", "comp"):
        assert terms[name].pct == pytest.approx(bare[name].pct * ratio, rel=1e-6)


def test_zero_parameters_give_zero_terms():
    inputs, mismatch = corner_inputs("tt")
    quiet_inputs = dataclasses.replace(inputs, c2_pf=40.0, i_ramp_ua=30.0, g_out_us=0.0,
                                       comp_offset_mv=0.0, frozen_noise_na=0.0, in_vx_pa=0.0)
    quiet_mismatch = dataclasses.replace(mismatch, ramp_mismatch_pct=0.0, comp_offset_mv=0.0,
                                         copier_residual_na=0.0)
    terms = by_name(budget_terms(quiet_inputs, quiet_mismatch))
    for name in JUDGED + ("c2",):
        print(f"{name}: {terms[name].pct:.2e}%")
        assert terms[name].pct == pytest.approx(0.0, abs=1e-9)
        assert terms[name].shift_pct == pytest.approx(0.0, abs=1e-9)


def test_totals_of_the_architecture_lines():
    # quantisation, C2, residual, frozen, ramp noise, ramp mismatch, ramp corner,
    # comparator, output conductance, release, ramp capacitance
    lines = [(0.69, False), (1.14, False), (0.22, True), (1.42, True), (0.33, True),
             (0.66, True), (0.33, False), (0.44, True), (0.22, False), (0.16, False),
             (0.22, False)]
    terms = [BudgetTerm(f"line{index}", pct, random) for index, (pct, random) in enumerate(lines)]
    random, systematic, total = budget_totals(terms)
    print(f"random {random:.2f}%, systematic {systematic:.2f}%, total {total:.2f}%")
    assert random == pytest.approx(math.sqrt(sum(pct ** 2 for pct, rand in lines if rand)))
    assert random == pytest.approx(1.67, abs=0.005)
    assert systematic == pytest.approx(2.76, abs=1e-9)
    assert total == pytest.approx(4.43, abs=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_figures_add_up(corner):
    inputs, mismatch = corner_inputs(corner)
    figures = budget_figures(inputs, mismatch, read_logic_table(LOGIC))
    terms = budget_terms(inputs, mismatch)
    for name, value in figures.items():
        assert re.fullmatch(r"(term|budget)_[a-z0-9_]+_pct", name), name

    # random terms add as the root of their squares, the rest linearly
    random = math.sqrt(sum(term.pct ** 2 for term in terms if term.random))
    systematic = sum(term.pct for term in terms if not term.random)
    print(f"{corner}: random {random:.3f}%, systematic {systematic:.3f}%")
    assert figures["budget_random_pct"] == pytest.approx(random)
    assert figures["budget_systematic_pct"] == pytest.approx(systematic)
    assert figures["budget_total_without_table_pct"] == pytest.approx(random + systematic)
    assert figures["budget_total_pct"] <= figures["budget_total_without_table_pct"] + 1e-12

    # the C2 table takes most of C2's error at the MIM extremes
    assert figures["term_c2_extreme_pct"] < figures["term_c2_extreme_without_table_pct"] / 2
    assert figures["budget_mim_extreme_pct"] < figures["budget_mim_extreme_without_table_pct"]


@pytest.mark.parametrize("corner", CORNERS)
def test_shifts_match_the_draws(corner):
    # The terms applied to every part must add up to the draws' mean error
    inputs, mismatch = corner_inputs(corner)
    shift = budget_figures(inputs, mismatch)["budget_shift_pct"]
    mean = float(np.mean(run_draws(inputs, mismatch, draws=1000).trimmed_pct))
    print(f"{corner}: terms shift Ceq by {shift:+.3f}%, draws' mean {mean:+.3f}%")
    assert mean == pytest.approx(shift, abs=0.15)
