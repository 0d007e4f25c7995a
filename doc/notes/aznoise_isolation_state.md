# State of cp in the frozen-noise bench

The aznoise bench, which holds the frozen_noise and copier_drain_level rows, held iso low, so cp was joined to vctrl while the copier sampled. The logic keeps iso high from en until done, so the copier never samples with cp joined. The model bench had its own copy of that deck with iso high, and the two had drifted apart without either showing it.

## Cause

The model bench carried copies of the aznoise and impedance fixtures instead of running those benches' decks. The copy had the calibration state right; the original did not.

## Fix

aznoise.sp holds iso high, as in calibration. The model bench now runs the aznoise and impedance benches' own decks, with the run's header and netlist in front of them, and its two copies are gone. With cp isolated, the frozen noise at tt over the 10 samples reads 108.62 to 188.45 nA against 108.60 to 188.42 nA before (`signoff sim signoff/tokap.toml aznoise --corner tt --out build/rv_az`, extracted core), since cp sits behind the 1 GH inductor either way; the row stays missed. The model's frozen noise, now the worst of codes 0, 16 and 31 from that deck, reads 179.4, 186.7 and 175.2 nA at tt, ss_cold and ff_hot (model bench, `signoff sim` at each corner), and the model's yield, trimmed-error and offset figures are unchanged to the printed digits.

## One deck for the row and the estimate

The calibrate bench took its frozen-noise estimate from a deck of its own that repeated the aznoise bench's control steps around the whole circuit, instanced as in its transient. The two decks measured the same thing in different fixtures, and a mismatch sample of one was not the same draw as that sample of the other, because ngspice draws a device's mismatch in the order in which the instances appear. The aznoise deck now holds that whole circuit (tokap_top instanced first, with its kit buffers, tokap_odac at code 0 and tokap_ocomp), and the calibrate and model benches both run it, with one check of the worst code and of vx shared between them. The frozen noise at tt over the 10 samples reads 109.1 to 189.0 nA against 108.6 to 188.5 nA, vx while the copier tracks 0.73 to 0.81 V as before, and the model's frozen noise at code 31 is 180.1, 188.8 and 175.1 nA at tt, ss_cold and ff_hot against 179.4, 186.7 and 175.2 nA (`signoff sim signoff/tokap.toml aznoise --corner tt --out build/azn_one` and the model bench at each corner, revision 195d734).

