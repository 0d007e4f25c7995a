# Impedance extraction tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model.impedance as extraction
from model.impedance import (FIGURES, SweepError, ceq_10khz_pf, extract, fp_hz, fz_khz, read_sweep,
                             rp_100hz_mohm, rs_1mhz_ohm)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "impedance_post.py"

# Start and stop off the decade grid so that every figure is interpolated
START_HZ = 1.3
STOP_HZ = 2e8
TOLERANCE = 1e-3

C_NOMINAL = 420e-12
RS_NOMINAL = 800.0
RP_NOMINAL = 10e6


def network(frequency, capacitance, series=0.0, parallel=math.inf):
    omega = 2.0 * np.pi * np.asarray(frequency, dtype=float)
    return series + 1.0 / (1.0 / parallel + 1j * omega * capacitance)


def log_sweep(start=START_HZ, stop=STOP_HZ, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def write_sweep(path, frequency, impedance, names=("frequency", "zre", "zim")):
    # Write the layout of ngspice wrdata with wr_vecnames and wr_singlescale
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in zip(frequency, impedance.real, impedance.imag):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_network(path, capacitance, series=0.0, parallel=math.inf, frequency=None):
    frequency = log_sweep() if frequency is None else frequency
    return write_sweep(path, frequency, network(frequency, capacitance, series, parallel))


def point_figures(capacitance, series=0.0, parallel=math.inf):
    admittance_10khz = 1.0 / network(1e4, capacitance, series, parallel)
    admittance_100hz = 1.0 / network(100.0, capacitance, series, parallel)
    return {
        "ceq_10khz_pf": admittance_10khz.imag / (2.0 * math.pi * 1e4) * 1e12,
        "rp_100hz_mohm": 1.0 / admittance_100hz.real * 1e-6,
        "rs_1mhz_ohm": network(1e6, capacitance, series, parallel).real,
    }


def extracted_points(sweep):
    return {
        "ceq_10khz_pf": ceq_10khz_pf(sweep),
        "rp_100hz_mohm": rp_100hz_mohm(sweep),
        "rs_1mhz_ohm": rs_1mhz_ohm(sweep),
    }


def network_figures(capacitance, series, parallel):
    # Solve Rs x^2 - Rp x + (Rs + Rp) = 0 for x = 2 pi f Rp C, where Re(Z) = -Im(Z)
    root = math.sqrt(parallel**2 - 4.0 * series * (series + parallel))
    scale = 2.0 * math.pi * parallel * capacitance
    figures = point_figures(capacitance, series, parallel)
    figures["fp_hz"] = (parallel - root) / (2.0 * series) / scale
    figures["fz_khz"] = (parallel + root) / (2.0 * series) / scale * 1e-3
    return figures


def crossing_between(impedance, low, high):
    # Bisect the analytic phase in log frequency
    def offset(log_frequency):
        return math.degrees(np.angle(impedance(10.0**log_frequency))) + 45.0

    low, high = math.log10(low), math.log10(high)
    assert offset(low) * offset(high) < 0.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if offset(low) * offset(middle) <= 0.0:
            high = middle
        else:
            low = middle
    return 10.0 ** (0.5 * (low + high))


def assert_close(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=TOLERANCE), name


# Networks of known values

def test_series_resistance_only(tmp_path):
    sweep = read_sweep(write_network(tmp_path / "series.txt", C_NOMINAL, series=RS_NOMINAL))

    expected = point_figures(C_NOMINAL, series=RS_NOMINAL)
    assert expected["ceq_10khz_pf"] == pytest.approx(420.0, rel=1e-3)
    assert expected["rs_1mhz_ohm"] == pytest.approx(800.0, rel=1e-9)
    assert_close(extracted_points(sweep), expected)

    assert fz_khz(sweep) == pytest.approx(1e-3 / (2.0 * math.pi * RS_NOMINAL * C_NOMINAL), rel=TOLERANCE)
    with pytest.raises(SweepError, match="fp_hz cannot be taken"):
        fp_hz(sweep)


def test_parallel_resistance_only(tmp_path):
    sweep = read_sweep(write_network(tmp_path / "parallel.txt", C_NOMINAL, parallel=RP_NOMINAL))

    expected = point_figures(C_NOMINAL, parallel=RP_NOMINAL)
    assert expected["ceq_10khz_pf"] == pytest.approx(420.0, rel=1e-9)
    assert expected["rp_100hz_mohm"] == pytest.approx(10.0, rel=1e-9)
    assert_close(extracted_points(sweep), expected)

    assert fp_hz(sweep) == pytest.approx(1.0 / (2.0 * math.pi * RP_NOMINAL * C_NOMINAL), rel=TOLERANCE)
    with pytest.raises(SweepError, match="fz_khz cannot be taken"):
        fz_khz(sweep)


@pytest.mark.parametrize("capacitance, series, parallel", [
    (C_NOMINAL, RS_NOMINAL, RP_NOMINAL),
    (331e-12, 1000.0, 1.5e6),
    (509e-12, 300.0, 40e6),
])
def test_full_network(tmp_path, capacitance, series, parallel):
    figures = extract(read_sweep(write_network(tmp_path / "full.txt", capacitance, series, parallel)))

    assert list(figures) == list(FIGURES)
    assert_close(figures, network_figures(capacitance, series, parallel))
    assert figures["fp_hz"] == pytest.approx(1.0 / (2.0 * math.pi * parallel * capacitance), rel=0.02)
    assert figures["fz_khz"] == pytest.approx(1e-3 / (2.0 * math.pi * series * capacitance), rel=0.02)


def test_sweep_ending_at_the_target_frequencies(tmp_path):
    frequency = np.logspace(2.0, 6.0, 41)
    sweep = read_sweep(write_network(tmp_path / "ends.txt", C_NOMINAL, RS_NOMINAL, RP_NOMINAL, frequency))
    assert_close(extracted_points(sweep), point_figures(C_NOMINAL, RS_NOMINAL, RP_NOMINAL))


def test_first_dip_sets_pole_and_zero(tmp_path):
    # Phase falls near 38 Hz and 160 kHz and rises near 21 kHz and 5 MHz
    def impedance(frequency):
        return network(frequency, 420e-12, 800.0, 10e6) + network(frequency, 42e-12, parallel=20e3)

    frequency = log_sweep()
    figures = extract(read_sweep(write_sweep(tmp_path / "dips.txt", frequency, impedance(frequency))))
    falls = [crossing_between(impedance, 1.0, 1e3), crossing_between(impedance, 1e5, 1e6)]
    rises = [crossing_between(impedance, 1e3, 1e5), crossing_between(impedance, 1e6, 1e8)]

    assert figures["fp_hz"] == pytest.approx(falls[0], rel=TOLERANCE)
    assert figures["fz_khz"] == pytest.approx(rises[0] * 1e-3, rel=TOLERANCE)

    # Start between the first fall and rise, so that a rise comes before the pole
    frequency = log_sweep(1e3, STOP_HZ)
    sweep = read_sweep(write_sweep(tmp_path / "late.txt", frequency, impedance(frequency)))
    assert fp_hz(sweep) == pytest.approx(falls[1], rel=TOLERANCE)
    assert fz_khz(sweep) == pytest.approx(rises[1] * 1e-3, rel=TOLERANCE)


# Sign and column mix-ups

def test_inductive_sweep_is_not_a_capacitor(tmp_path):
    frequency = log_sweep()
    conjugate = np.conj(network(frequency, C_NOMINAL, RS_NOMINAL, RP_NOMINAL))
    sweep = read_sweep(write_sweep(tmp_path / "inductive.txt", frequency, conjugate))

    assert ceq_10khz_pf(sweep) == pytest.approx(-point_figures(C_NOMINAL, RS_NOMINAL, RP_NOMINAL)["ceq_10khz_pf"],
                                                rel=TOLERANCE)
    with pytest.raises(SweepError, match="fp_hz cannot be taken"):
        extract(sweep)


def test_swapped_columns_are_not_read_as_the_network(tmp_path):
    frequency = log_sweep()
    impedance = network(frequency, C_NOMINAL, RS_NOMINAL, RP_NOMINAL)
    sweep = read_sweep(write_sweep(tmp_path / "swapped.txt", frequency, impedance.imag + 1j * impedance.real))

    assert ceq_10khz_pf(sweep) < 0.0
    with pytest.raises(SweepError, match="fp_hz cannot be taken"):
        extract(sweep)


def test_swapped_header_is_rejected(tmp_path):
    frequency = log_sweep()
    impedance = network(frequency, C_NOMINAL, RS_NOMINAL, RP_NOMINAL)
    path = write_sweep(tmp_path / "header.txt", frequency, impedance, names=("frequency", "zim", "zre"))
    with pytest.raises(SweepError, match=r"header\.txt:1: expected the header"):
        read_sweep(path)


def test_complex_vector_header_is_accepted(tmp_path):
    frequency = log_sweep()
    impedance = network(frequency, C_NOMINAL, RS_NOMINAL, RP_NOMINAL)
    path = write_sweep(tmp_path / "complex.txt", frequency, impedance, names=("frequency", "z", "z"))
    assert_close(extract(read_sweep(path)), network_figures(C_NOMINAL, RS_NOMINAL, RP_NOMINAL))


# Sweeps that are too short

@pytest.mark.parametrize("start, stop, figure", [
    (START_HZ, 5e5, "rs_1mhz_ohm"),
    (200.0, STOP_HZ, "rp_100hz_mohm"),
    (20e3, STOP_HZ, "ceq_10khz_pf"),
    (50.0, STOP_HZ, "fp_hz"),
    (START_HZ, 200e3, "fz_khz"),
])
def test_truncated_sweep_raises(tmp_path, start, stop, figure):
    frequency = log_sweep(start, stop)
    sweep = read_sweep(write_network(tmp_path / "short.txt", C_NOMINAL, RS_NOMINAL, RP_NOMINAL, frequency))

    span = re.escape(f"sweep spans {start:.6g} Hz to {stop:.6g} Hz")
    with pytest.raises(SweepError, match=f"{figure} cannot be taken.*{span}"):
        getattr(extraction, figure)(sweep)
    with pytest.raises(SweepError, match="cannot be taken"):
        extract(sweep)


# Files that cannot be read

def test_missing_file_raises(tmp_path):
    with pytest.raises(SweepError, match=r"absent\.txt: cannot read"):
        read_sweep(tmp_path / "absent.txt")


def test_garbled_case_raises():
    with pytest.raises(SweepError, match=r"impedance_garbled\.txt:6: non-numeric value"):
        read_sweep(CASES / "impedance_garbled.txt")


@pytest.mark.parametrize("line, edit, message", [
    (4, lambda text: " 1.00000000e+02  3.31358638e+06", "expected 3 columns"),
    (4, lambda text: text + " 1.0", "expected 3 columns"),
    (4, lambda text: text.replace("e+0", "x+0", 1), "non-numeric value"),
    (4, lambda text: " 1.00000000e+02  nan -3.31358638e+06", "non-finite value"),
    (4, lambda text: "", "expected 3 columns"),
    (5, lambda text: " 1.00000000e+00  1.0 -1.0", "does not exceed"),
    (5, lambda text: " -1.00000000e+00  1.0 -1.0", "not positive"),
])
def test_bad_line_raises(tmp_path, line, edit, message):
    path = write_network(tmp_path / "bad.txt", C_NOMINAL, RS_NOMINAL, RP_NOMINAL)
    lines = path.read_text().splitlines()
    lines[line - 1] = edit(lines[line - 1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError, match=rf"bad\.txt:{line}: .*{message}"):
        read_sweep(path)


def test_few_points_raise(tmp_path):
    frequency = np.logspace(1.0, 7.0, 4)
    path = write_network(tmp_path / "few.txt", C_NOMINAL, RS_NOMINAL, RP_NOMINAL, frequency)
    with pytest.raises(SweepError, match=r"few\.txt: 4 frequency points"):
        read_sweep(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(SweepError, match=r"empty\.txt: empty file"):
        read_sweep(path)


# Post script

CODE_NETWORKS = {
    0: (331e-12, 1000.0, 1.5e6),
    4: (350e-12, 950.0, 3e6),
    16: (420e-12, 800.0, 10e6),
    31: (509e-12, 300.0, 40e6),
}


LEVELS_MV = (500, 800, 1100)


def run_post(folder, codes, levels=LEVELS_MV, skip=()):
    for code in codes:
        for level in levels:
            if (code, level) not in skip:
                write_network(folder / f"impedance_code{code}_t{level}.txt", *CODE_NETWORKS[code])
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    pairs = []
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        pairs.append((name, float(value)))
    return pairs


@pytest.mark.parametrize("codes", [(0, 16, 31), (31, 4, 0, 16)])
def test_post_prints_figures_in_code_order(tmp_path, codes):
    result = run_post(tmp_path, codes)
    assert result.returncode == 0, result.stderr

    pairs = parse_figures(result.stdout)
    order = [(code, level) for code in sorted(codes) for level in LEVELS_MV]
    assert [name for name, _ in pairs] == ["code", "t_v", *FIGURES] * len(order)
    for index, (code, level) in enumerate(order):
        block = pairs[index * 7:(index + 1) * 7]
        assert block[0] == ("code", code)
        assert block[1] == ("t_v", level / 1000)
        assert_close(dict(block[2:]), network_figures(*CODE_NETWORKS[code]))


def test_post_fails_without_code_16(tmp_path):
    result = run_post(tmp_path, (0, 31))
    assert result.returncode != 0
    assert "code 16 at 500 mV" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("missing", [(0, 500), (16, 1100), (31, 800)])
def test_post_fails_without_one_level(tmp_path, missing):
    result = run_post(tmp_path, (0, 16, 31), skip=(missing,))
    assert result.returncode != 0
    assert f"code {missing[0]} at {missing[1]} mV" in result.stderr
    assert result.stdout == ""


def test_post_fails_on_a_name_without_level(tmp_path):
    write_network(tmp_path / "impedance_code16.txt", C_NOMINAL, RS_NOMINAL, RP_NOMINAL)
    result = run_post(tmp_path, (0, 16, 31))
    assert result.returncode != 0
    assert "no trim code and level of t" in result.stderr


def test_post_fails_on_empty_folder(tmp_path):
    result = run_post(tmp_path, ())
    assert result.returncode != 0
    assert "no impedance_code" in result.stderr


def test_post_fails_on_a_bad_sweep(tmp_path):
    frequency = log_sweep(START_HZ, 5e5)
    write_network(tmp_path / "impedance_code16_t800.txt", C_NOMINAL, RS_NOMINAL, RP_NOMINAL, frequency)
    result = run_post(tmp_path, (0, 16, 31), skip=((16, 800),))
    assert result.returncode != 0
    assert "impedance_code16_t800.txt: rs_1mhz_ohm cannot be taken" in result.stderr
    assert result.stdout == ""
