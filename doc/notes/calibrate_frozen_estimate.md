# Frozen-noise estimate in the calibrate bench

The calibrate bench takes sigma_f from .noise in the auto-zero state (the aznoise deck, run through the same header and netlist) and injects one gaussian draw of it a trial at vx. Three things went wrong on the way to that arrangement.

## The draw was read as the copier's residual

The first injection window opened when az fell, at the copier's sample. In the reconnect cycle that follows, t is still held at vrst, so the injected current flowed through the reset switch into the vrst ammeter, and the residual that the bench reads in that cycle moved from -101 to -260 nA at tt with a draw of +163 nA (`signoff sim signoff/tokap.toml calibrate --corner tt --samples 0 --out build/dig2_tt`).

Cause: the window held the draw over the reconnect cycle as well, where it cannot reach the ramp and only spoils the residual's reading. Fix: the window opens when rst falls while copy is high, at the start of the ramp, and closes at the strobe. The bench checks that it is shut in every reconnect cycle and open at every strobe. The residual then reads -101.0 nA at tt with the draws, against -100.9 nA without them.

## trrandom moved Ceq after calibration

The draws first came from a trrandom source, one value every 7.2 us. Its breakpoints ran on through the three Ceq sweeps after done, where they added 42 time points a sweep, and Ceq at 10 kHz moved by 0.05 pF (421.879 against 421.925 pF, the same deck with and without the source, noiseless, at tt).

Cause: trrandom has no count, so it keeps its breakpoints to the end of the run. Fix: the bench draws the five values with numpy from the run's seed and passes them to a PWL source that changes 0.8 us after each strobe and ends after the last trial.

## A failed .noise step printed an empty figure

With the noise step pointed at a source that does not exist, ngspice ran on, printed "az_noise_na = " without a value and exited normally in one run. A bench that skipped unreadable lines would have found no figure and could have been read as silent.

Cause: ngspice reports a failed noise analysis only as "simulation(s) aborted" in some runs, and a `let` of the missing vector leaves the echo empty. Fix: the shared runner of the command benches refuses a figure printed without a value, and the calibrate bench refuses a noise step that gives no frozen noise or a vx outside the copier's range at any of codes 0, 16 and 31. The tests in tests/test_calibrate_estimate.py hold both cases, and the transient never runs after them.
