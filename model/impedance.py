# Impedance sweep extraction

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIGURES = ("ceq_10khz_pf", "rp_100hz_mohm", "rs_1mhz_ohm", "fp_hz", "fz_khz")
MIN_POINTS = 5
CROSSING_DEG = -45.0

# A sweep end within this fraction of a target frequency still reaches it,
# because wrdata prints only nine significant digits.
SPAN_TOLERANCE = 1e-6


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    path: Path
    frequency: np.ndarray
    impedance: np.ndarray

    @property
    def admittance(self):
        return 1.0 / self.impedance

    def span(self):
        return f"{self.frequency[0]:.6g} Hz to {self.frequency[-1]:.6g} Hz"


def _header_ok(names):
    # Accept named real and imaginary parts, or one complex vector written as two columns
    if len(names) != 3 or names[0] != "frequency":
        return False
    return names[1:] == ["zre", "zim"] or names[1] == names[2]


def read_sweep(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: cannot read the sweep ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise SweepError(f"{path}: not a text file ({error.reason})") from error

    # Check the column names
    if not lines:
        raise SweepError(f"{path}: empty file, expected the header 'frequency zre zim'")
    names = lines[0].split()
    if not _header_ok(names):
        raise SweepError(f"{path}:1: expected the header 'frequency zre zim', found {lines[0].strip()!r}")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise SweepError(f"{path}:{number}: expected 3 columns (frequency zre zim), found {len(fields)} in {line.strip()!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        frequency, real, imaginary = row
        if frequency <= 0.0:
            raise SweepError(f"{path}:{number}: frequency {frequency:g} Hz is not positive")
        if rows and frequency <= rows[-1][0]:
            raise SweepError(f"{path}:{number}: frequency {frequency:g} Hz does not exceed {rows[-1][0]:g} Hz on the row above")
        if real == 0.0 and imaginary == 0.0:
            raise SweepError(f"{path}:{number}: Z is zero, so Y = 1/Z is undefined")
        rows.append(row)

    if len(rows) < MIN_POINTS:
        raise SweepError(f"{path}: {len(rows)} frequency points, at least {MIN_POINTS} are needed")

    data = np.array(rows)
    return Sweep(path, data[:, 0], data[:, 1] + 1j * data[:, 2])


def _value_at(sweep, values, frequency, figure):
    low = sweep.frequency[0] * (1.0 - SPAN_TOLERANCE)
    high = sweep.frequency[-1] * (1.0 + SPAN_TOLERANCE)
    if not low <= frequency <= high:
        raise SweepError(f"{sweep.path}: {figure} cannot be taken, it needs {frequency:g} Hz and the sweep spans {sweep.span()}")

    log_frequency = np.log10(sweep.frequency)
    target = min(max(math.log10(frequency), log_frequency[0]), log_frequency[-1])
    index = int(np.clip(np.searchsorted(log_frequency, target) - 1, 0, len(log_frequency) - 2))
    fraction = (target - log_frequency[index]) / (log_frequency[index + 1] - log_frequency[index])
    before, after = float(values[index]), float(values[index + 1])

    # Interpolate in log magnitude where the sign holds, since Re(Y) and Re(Z) follow powers of f
    if before * after > 0.0:
        magnitude = math.log(abs(before)) + fraction * (math.log(abs(after)) - math.log(abs(before)))
        value = math.copysign(math.exp(magnitude), before)
    else:
        value = before + fraction * (after - before)
    if not math.isfinite(value):
        raise SweepError(f"{sweep.path}: {figure} cannot be taken, the value at {frequency:g} Hz is not finite")
    return value


def _phase_crossings(sweep):
    # Unwrap the phase, because a negative Re(Z) would jump by 360 degrees and fake a crossing
    phase = np.degrees(np.unwrap(np.angle(sweep.impedance)))
    offset = phase - CROSSING_DEG
    log_frequency = np.log10(sweep.frequency)

    falling, rising = [], []
    for index in range(len(offset) - 1):
        before, after = offset[index], offset[index + 1]
        if before > 0.0 >= after:
            crossings = falling
        elif before < 0.0 <= after:
            crossings = rising
        else:
            continue
        step = log_frequency[index + 1] - log_frequency[index]
        crossings.append(10.0 ** (log_frequency[index] + before / (before - after) * step))
    return phase, falling, rising


def _no_crossing(sweep, figure, phase, what):
    return SweepError(
        f"{sweep.path}: {figure} cannot be taken, the phase of Z never {what} {CROSSING_DEG:g} degrees"
        f" (the sweep spans {sweep.span()}, the phase {phase.min():.1f} to {phase.max():.1f} degrees)")


def ceq_10khz_pf(sweep):
    capacitance = sweep.admittance.imag / (2.0 * math.pi * sweep.frequency)
    return _value_at(sweep, capacitance, 10e3, "ceq_10khz_pf") * 1e12


def rp_100hz_mohm(sweep):
    conductance = _value_at(sweep, sweep.admittance.real, 100.0, "rp_100hz_mohm")
    if conductance == 0.0:
        raise SweepError(f"{sweep.path}: rp_100hz_mohm cannot be taken, Re(Y) is zero at 100 Hz")
    return 1.0 / conductance * 1e-6


def rs_1mhz_ohm(sweep):
    return _value_at(sweep, sweep.impedance.real, 1e6, "rs_1mhz_ohm")


def fp_hz(sweep):
    phase, falling, _ = _phase_crossings(sweep)
    if not falling:
        raise _no_crossing(sweep, "fp_hz", phase, "falls through")
    return falling[0]


def fz_khz(sweep):
    # Take the first rise after the pole, or the first rise at all when there is no pole
    phase, falling, rising = _phase_crossings(sweep)
    if falling:
        rising = [frequency for frequency in rising if frequency > falling[0]]
    if not rising:
        what = "rises back through" if falling else "rises through"
        raise _no_crossing(sweep, "fz_khz", phase, what)
    return rising[0] * 1e-3


def extract(sweep):
    functions = (ceq_10khz_pf, rp_100hz_mohm, rs_1mhz_ohm, fp_hz, fz_khz)
    return {function.__name__: function(sweep) for function in functions}
