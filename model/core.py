# Multiplied capacitor and loop filter

import math

import numpy as np

CODES = 32
TOP_CODE = CODES - 1
CEQ_HZ = 10e3


def gain(params, code):
    # k(code), linear in the code between the two block-simulated ends
    code = np.asarray(code, dtype=float)
    return params["k_code0"] + (params["k_code31"] - params["k_code0"]) * code / TOP_CODE


def trim_map(params):
    # Ceq(code) = C (1 + k(code)) + c_t, in pF at 10 kHz
    return params["c_base_pf"] * (1.0 + gain(params, np.arange(CODES))) + params["c_t_pf"]


def chain_gain(params, code, frequency):
    # K(f) = k / (1 + jf/fp), one pole for the chain's lag
    frequency = np.asarray(frequency, dtype=float)
    return gain(params, code) / (1.0 + 1j * frequency / (params["chain_pole_mhz"] * 1e6))


def admittance(params, code, frequency):
    # Y = jwC (1 + K(f)) / (1 + jwC/gmo) + jw c_t + g_out
    jw = 2j * math.pi * np.asarray(frequency, dtype=float)
    c_base = params["c_base_pf"] * 1e-12
    gmo = params["gmo_us"] * 1e-6
    multiplied = jw * c_base * (1.0 + chain_gain(params, code, frequency)) / (1.0 + jw * c_base / gmo)
    return multiplied + jw * params["c_t_pf"] * 1e-12 + params["g_out_us"] * 1e-6


def ceq_pf(y, frequency):
    return np.imag(y) / (2.0 * math.pi * frequency) * 1e12


def series_resistance_ohm(y):
    return np.real(1.0 / y)


def parallel_resistance_mohm(y):
    return 1.0 / np.real(y) * 1e-6


def filter_zero_hz(r_ohm, c1_f):
    return 1.0 / (2.0 * math.pi * r_ohm * c1_f)


def filter_pole_hz(r_ohm, c1_f, c2_f):
    return (c1_f + c2_f) / (2.0 * math.pi * r_ohm * c1_f * c2_f)


def vctrl_transimpedance_ohm(params, code, frequency):
    # A current into t sees C1's admittance beside R and C2, and reaches vctrl
    # through the divider of R and C2.
    jw = 2j * math.pi * frequency
    r_ohm = params["r_kohm"] * 1e3
    c2 = params["c2_pf"] * 1e-12
    y_branch = 1.0 / (r_ohm + 1.0 / (jw * c2))
    z_t = 1.0 / (admittance(params, code, frequency) + y_branch)
    return abs(z_t / (1.0 + jw * r_ohm * c2))


def vctrl_noise_nv(params, code, frequency=1e6):
    # density at vctrl of the current noise at vx, in nV/rtHz
    return params["in_vx_pa"] * 1e-12 * vctrl_transimpedance_ohm(params, code, frequency) * 1e9


def ceq_err_pct(model_pf, transistor_pf):
    if transistor_pf <= 0:
        raise ValueError(f"transistor Ceq must be positive, found {transistor_pf!r} pF")
    return abs(model_pf - transistor_pf) / transistor_pf * 100.0
