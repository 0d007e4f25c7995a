# Calibrate bench

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.runner import BENCHES, BenchError, by_code, compose, figures, frozen_sigma, run  # noqa: E402

NOISE_DECK = BENCHES / "aznoise.sp"
TRANSIENT_DECK = BENCHES / "calibrate.sp"
LOGIC = ROOT / "build" / "rtl" / "tokap_cal"
TRIALS = 5
NOISE_MINUTES = 5
TRANSIENT_MINUTES = 25

# The Icarus shim reports a time reversal when the analog solver redoes a step after the
# logic has run past its start. The step's digital inputs are then replayed, and a replay
# that reaches back past the clock's last fall, 50 ns before its rise, gives the logic a
# second edge.
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT_NS = 50


def progress(message):
    print(f"calibrate: {message}", file=sys.stderr, flush=True)


def frozen_noise(folder, source=None):
    deck = compose(source or NOISE_DECK, folder)
    grouped = by_code(figures(run(deck, folder, NOISE_MINUTES), deck.name))
    sigma_f_na, per_code = frozen_sigma(grouped, deck.name)
    for code, value in per_code.items():
        progress(f"frozen noise at code {code}: {value:.2f} nA")
    return sigma_f_na


def frozen_draws(seed, count=TRIALS):
    # Draw each trial's frozen current in units of sigma, repeatable with the run's seed
    return np.random.default_rng(seed).standard_normal(count)


def run_seed():
    # signoff leaves the seed empty for a nominal run, whose header then takes seed 1
    text = os.environ.get("SIGNOFF_SEED")
    if text is None:
        raise BenchError("SIGNOFF_SEED is not set; run this bench through signoff")
    try:
        return int(text) if text.strip() else 1
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED = {text} is not a whole number") from None


def link_logic(folder):
    # Give d_cosim a short path to the compiled logic
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC}: no compiled logic; run make rtl")
    link = Path(folder) / "tokap_cal"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a run folder; run this bench through signoff")

    # Take sigma_f in the auto-zero state on ngspice's own solver, since KLU breaks .noise
    progress("taking the frozen noise in the auto-zero state")
    sigma_f_na = frozen_noise(folder)
    print(f"frozen_noise_na = {sigma_f_na:.6g}")

    # Calibrate from power-up with one draw of that noise a trial, on KLU
    seed = run_seed()
    draws = frozen_draws(seed)
    progress(f"calibrating from power-up with frozen-noise draws of {sigma_f_na:.2f} nA rms, seed {seed}: "
             + ", ".join(f"{sigma_f_na * draw:+.1f}" for draw in draws) + " nA")
    link_logic(folder)
    params = {"sigma_f_na": sigma_f_na} | {f"draw{trial}": draw for trial, draw in enumerate(draws, start=1)}
    deck = compose(TRANSIENT_DECK, folder, params=params)
    text, reversals = run(deck, folder, TRANSIENT_MINUTES, allowed=REVERSAL)
    for key, value in figures(text, deck.name):
        print(f"{key} = {value:.6g}")
    print(f"time_reversals = {len(reversals)}")
    print(f"time_reversal_max_ns = {reversal_ns(reversals):.6g}")


def reversal_ns(lines):
    # Judge the largest step back of the logic's time against the limit
    largest = 0.0
    for line in lines:
        ahead, target = (float(value) for value in REVERSAL.match(line).groups())
        largest = max(largest, (ahead - target) * 1e9)
    if largest > REVERSAL_LIMIT_NS:
        raise BenchError(f"the logic ran {largest:.1f} ns ahead of the analog solver, more than "
                         f"{REVERSAL_LIMIT_NS} ns")
    return largest


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
