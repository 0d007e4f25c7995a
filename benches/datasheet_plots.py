#!/usr/bin/env python3
"""Tokap datasheet plots"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.impedance import SweepError, read_sweep  # noqa: E402

CODES = (0, 16, 31)
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVEL_MV = 800


class PlotError(Exception):
    pass


def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of the {bench} bench at {corner}")
    return folder


def read_columns(path, names):
    """Read a wrdata file with a header line into one array a named column."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise PlotError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in {lines[0].strip()!r}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: non-numeric value ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(header) or len(rows) < 2:
        raise PlotError(f"{path}: expected rows of {len(header)} columns")
    return {name: rows[:, header.index(name)] for name in names}


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)
    print(f"datasheet_plots: wrote {target}", flush=True)


def plot_impedance(runs, target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        folder = run_folder(runs, "impedance", corner)
        for code, colour in zip(CODES, ("C0", "C1", "C2")):
            path = folder / f"impedance_code{code}_t{LEVEL_MV}.txt"
            try:
                sweep = read_sweep(path)
            except SweepError as error:
                raise PlotError(str(error)) from error
            label = f"code {code}" if corner == "tt" else None
            top.loglog(sweep.frequency, np.abs(sweep.impedance), style, color=colour, label=label)
            bottom.semilogx(sweep.frequency, np.degrees(np.angle(sweep.impedance)), style, color=colour)

    # Mark the ideal 420 pF for comparison
    frequency = np.logspace(0, 8, 200)
    top.loglog(frequency, 1 / (2 * np.pi * frequency * 420e-12), color="0.6", lw=0.8, label="ideal 420 pF")
    top.set_ylabel("|Z| at t (Ohm)")
    top.legend(fontsize=8, title="tt solid, ss_cold dashed, ff_hot dotted", title_fontsize=8)
    top.grid(True, which="both", lw=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-100, 100)
    bottom.grid(True, which="both", lw=0.3)
    save(figure, target)


def plot_noise(runs, target):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        folder = run_folder(runs, "noise", corner)
        for code, colour in zip(CODES, ("C0", "C1", "C2")):
            columns = read_columns(folder / f"noise_code{code}.txt", ("frequency", "spectrum"))
            label = f"code {code}" if corner == "tt" else None
            axes.loglog(columns["frequency"], 1e9 * columns["spectrum"], style, color=colour, label=label)
    axes.axhline(80, color="0.5", lw=0.8)
    axes.axvline(1e6, color="0.8", lw=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at vctrl (nV/rtHz)")
    axes.legend(fontsize=8, title="tt solid, ss_cold dashed, ff_hot dotted", title_fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    save(figure, target)


def plot_calibration(runs, target):
    path = run_folder(runs, "calibrate", "tt") / "calibrate_wave.txt"
    names = ("time", "v(en)", "v(done)", "v(xtop.t)", "v(xtop.steer)")
    columns = read_columns(path, names)
    time_us = 1e6 * columns["time"]
    window = time_us < 45
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time_us[window], columns["v(xtop.t)"][window], lw=0.8)
    top.axhline(0.937, color="0.5", lw=0.8, ls="--", label="vthr 0.937 V")
    top.set_ylabel("t (V)")
    top.legend(fontsize=8, loc="upper left")
    top.grid(True, lw=0.3)
    for name, offset in (("v(en)", 2.4), ("v(xtop.steer)", 1.2), ("v(done)", 0.0)):
        level = columns[name][window] / max(columns[name].max(), 1e-3)
        bottom.plot(time_us[window], level + offset, lw=0.8)
        bottom.text(0.2, offset + 0.3, name[2:-1].replace("xtop.", ""), fontsize=8)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    save(figure, target)


def plot_histogram(runs, target):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    bins = np.linspace(-6, 6, 97)
    for corner in CORNERS:
        path = run_folder(runs, "model", corner) / "model_draws.csv"
        try:
            with path.open(newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise PlotError(f"{path}: cannot read ({error.strerror})") from error
        if not rows or "trimmed_err_pct" not in rows[0]:
            raise PlotError(f"{path}: no trimmed_err_pct column")
        errors = np.array([float(row["trimmed_err_pct"]) for row in rows])
        axes.hist(errors, bins=bins, histtype="step", label=f"{corner} ({len(errors)} draws)")
    for bound in (-4, 4):
        axes.axvline(bound, color="0.5", lw=0.8)
    axes.set_xlabel("Ceq error after calibration (%), model")
    axes.set_ylabel("draws")
    axes.legend(fontsize=8)
    save(figure, target)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the sign-off's runs.")
    parser.add_argument("--runs", default="build/signoff/tokap/spec",
                        help="folder of the bench runs of signoff run signoff/tokap.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if not runs.is_dir():
        raise PlotError(f"{runs}: no sign-off runs; run make test or signoff run signoff/tokap.toml first")

    # Draw each plot from its bench's runs
    print(f"datasheet_plots: reading runs in {runs}", flush=True)
    plot_impedance(runs, out / "datasheet_impedance.png")
    plot_noise(runs, out / "datasheet_noise.png")
    plot_calibration(runs, out / "datasheet_calibration.png")
    plot_histogram(runs, out / "datasheet_trimmed_error.png")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
