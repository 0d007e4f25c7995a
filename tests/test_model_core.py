# Core model tests

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import core
from model.parameters import KEYS, ParameterError, load_parameters, write_parameters

CASES = Path(__file__).resolve().parent / "cases"

# the filter as planned: 4 kOhm, 420 pF and 40 pF, zero at 95 kHz and pole at 1.09 MHz
R_OHM = 4e3
C1_F = 420e-12
C2_F = 40e-12


def ideal(c_base_pf=15.0, k0=20.0, k31=32.0, c_t_pf=10.0, gmo_us=1e12, g_out_us=0.0,
          chain_pole_mhz=1e12):
    return {"c_base_pf": c_base_pf, "k_code0": k0, "k_code31": k31, "c_t_pf": c_t_pf,
            "gmo_us": gmo_us, "g_out_us": g_out_us, "chain_pole_mhz": chain_pole_mhz}


def filter_polynomials():
    # Z = 1/(s C2 + 1/(R + 1/(s C1))) = (s R C1 + 1) / (s C2 (s R C1 + 1) + s C1)
    branch = np.array([R_OHM * C1_F, 1.0])
    denominator = np.polyadd(np.polymul([C2_F, 0.0], branch), [C1_F, 0.0])
    return branch, denominator


def test_filter_zero_and_pole_of_a_known_network():
    zero = core.filter_zero_hz(R_OHM, C1_F)
    pole = core.filter_pole_hz(R_OHM, C1_F, C2_F)
    assert zero == pytest.approx(94.7e3, rel=2e-3)
    assert pole == pytest.approx(1.09e6, rel=2e-3)

    # compare with the roots of the network's own polynomials
    numerator, denominator = filter_polynomials()
    zeros = np.roots(numerator)
    poles = [root for root in np.roots(denominator) if abs(root) > 0]
    assert -zeros[0].real / (2 * math.pi) == pytest.approx(zero, rel=1e-9)
    assert len(poles) == 1
    assert -poles[0].real / (2 * math.pi) == pytest.approx(pole, rel=1e-9)


def test_trim_map_end_points_and_middle():
    params = ideal(c_base_pf=15.0, k0=20.0, k31=32.0, c_t_pf=10.0)
    ceq = core.trim_map(params)
    assert ceq.shape == (32,)
    assert ceq[0] == pytest.approx(15.0 * 21.0 + 10.0)
    assert ceq[31] == pytest.approx(15.0 * 33.0 + 10.0)
    assert ceq[16] == pytest.approx(15.0 * (21.0 + 12.0 * 16 / 31) + 10.0)
    assert np.all(np.diff(ceq) > 0)


def test_ideal_capacitor_gives_back_its_capacitance():
    # a plain capacitor: no gain, no c_t, a follower far faster than 10 kHz
    params = ideal(c_base_pf=420.0, k0=0.0, k31=0.0, c_t_pf=0.0)
    y = core.admittance(params, 16, 10e3)
    assert core.ceq_pf(y, 10e3) == pytest.approx(420.0, rel=1e-9)
    assert core.ceq_pf(2j * math.pi * 10e3 * 420e-12, 10e3) == pytest.approx(420.0)


def test_series_and_parallel_resistance_of_known_values():
    omega = 2 * math.pi * 1e6
    assert core.series_resistance_ohm(1.0 / (800.0 + 1.0 / (1j * omega * C1_F))) == pytest.approx(800.0)
    assert core.parallel_resistance_mohm(1.0 / 10e6 + 1j * 2 * math.pi * 100.0 * C1_F) == pytest.approx(10.0)


def test_model_series_resistance_is_one_over_gain_and_gmo():
    # Rs = 1/((1 + k) gmo) once c_t and g_out are taken away
    params = ideal(k0=27.0, k31=27.0, c_t_pf=0.0, gmo_us=55.0)
    y = core.admittance(params, 0, 1e6)
    assert core.series_resistance_ohm(y) == pytest.approx(1.0 / (28.0 * 55e-6), rel=1e-9)


def test_chain_gain_is_down_45_degrees_at_its_pole():
    params = ideal(k0=27.0, k31=27.0, chain_pole_mhz=5.0)
    lagged = core.chain_gain(params, 0, 5e6)
    print(f"K at the pole: {abs(lagged):.4f} at {math.degrees(np.angle(lagged)):.2f} deg")
    assert abs(lagged) == pytest.approx(27.0 / math.sqrt(2.0), rel=1e-12)
    assert math.degrees(np.angle(lagged)) == pytest.approx(-45.0, rel=1e-12)
    assert core.chain_gain(params, 0, 0.0) == pytest.approx(27.0)


def test_chain_pole_gives_back_its_series_resistance():
    # With an ideal follower and no c_t, Rs = k x / (w C ((1 + k)^2 + x^2)), x = f/fp:
    # 27 * 0.2 / (2 pi 1 MHz * 15 pF * 784.04) = 73.08 Ohm for a pole at 5 MHz.
    params = ideal(c_base_pf=15.0, k0=27.0, k31=27.0, c_t_pf=0.0, chain_pole_mhz=5.0)
    rs = core.series_resistance_ohm(core.admittance(params, 0, 1e6))
    x = 0.2
    expected = 27.0 * x / (2 * math.pi * 1e6 * 15e-12 * (28.0 ** 2 + x ** 2))
    print(f"Rs at 1 MHz with a 5 MHz pole: {rs:.3f} Ohm, {expected:.3f} expected")
    assert expected == pytest.approx(73.08, abs=0.01)
    assert rs == pytest.approx(expected, rel=1e-9)

    # the lag leaves Ceq at 10 kHz alone
    y = core.admittance(params, 0, 10e3)
    assert core.ceq_pf(y, 10e3) == pytest.approx(core.trim_map(params)[0], rel=1e-4)


def test_model_parallel_resistance_is_the_output_conductance():
    params = ideal(g_out_us=0.25)
    assert core.parallel_resistance_mohm(core.admittance(params, 31, 100.0)) == pytest.approx(4.0, rel=1e-6)


def test_ceq_error_in_both_orders():
    assert core.ceq_err_pct(420.0, 400.0) == pytest.approx(5.0)
    assert core.ceq_err_pct(400.0, 420.0) == pytest.approx(100.0 * 20.0 / 420.0)
    with pytest.raises(ValueError):
        core.ceq_err_pct(420.0, 0.0)


def test_good_parameters_load_and_round_trip(tmp_path):
    params = load_parameters(CASES / "model_params_good.json")
    assert list(params) == list(KEYS)
    assert params["corner"] == "tt"
    path = write_parameters(tmp_path / "model_params.json", params)
    assert load_parameters(path) == params


def test_missing_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    with pytest.raises(ParameterError, match=re.escape(str(path)) + ".*not found"):
        load_parameters(path)


@pytest.mark.parametrize("case, message", [
    ("model_params_missing_key.json", "missing key k_code31"),
    ("model_params_missing_odac_step.json", "missing key odac_step_source_ua"),
    ("model_params_garbled.json", "not valid JSON"),
    ("model_params_bad_value.json", "key k_code31 must be a finite number"),
    ("model_params_unknown_key.json", "unknown key k_code16"),
])
def test_bad_parameter_file_fails(case, message):
    path = CASES / case
    with pytest.raises(ParameterError, match=re.escape(str(path)) + ".*" + message):
        load_parameters(path)


def test_write_refuses_a_missing_or_infinite_value(tmp_path):
    params = load_parameters(CASES / "model_params_good.json")
    with pytest.raises(ParameterError, match="missing key gmo_us"):
        write_parameters(tmp_path / "a.json", {key: value for key, value in params.items() if key != "gmo_us"})
    with pytest.raises(ParameterError, match="key in_vx_pa must be a finite number"):
        write_parameters(tmp_path / "b.json", {**params, "in_vx_pa": math.nan})
    assert not (tmp_path / "a.json").exists() and not (tmp_path / "b.json").exists()


def test_write_refuses_an_offset_dac_without_range(tmp_path):
    params = load_parameters(CASES / "model_params_good.json")
    flat = {**params, "odac_full_sink_ua": params["odac_step_sink_ua"]}
    with pytest.raises(ParameterError, match="odac_full_sink_ua .* must exceed odac_step_sink_ua"):
        write_parameters(tmp_path / "c.json", flat)
    with pytest.raises(ParameterError, match="key odac_step_source_ua must be positive"):
        write_parameters(tmp_path / "d.json", {**params, "odac_step_source_ua": -0.39})
    assert load_parameters(write_parameters(tmp_path / "e.json", {**params, "chain_offset_ua": -2.0}))
