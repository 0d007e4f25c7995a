# Error budget of the trimmed capacitance

The search trims the total capacitance at t against the ramp, so every error of the ramp, the threshold, the copier and the comparator moves Ceq after calibration. The Tokap architecture (section Budgets) splits the 4% of the specification into the lines below. Random terms add as the root of their squares at 3 sigma, the rest linearly. The table gives the figure measured for each line, or the run that bounds it.

Unless a line says otherwise, the figures come from the clean-clone sign-off of revision 237fdaa (`bash .ci/run`, which runs `signoff run signoff/tokap.toml`), with the multiplier core extracted from its layout and every other block on its schematic, at tt, ss_cold and ff_hot. Sigma figures come from 10 mismatch samples a corner.

| Line | Budget | Measured | Source |
|---|---|---|---|
| Quantisation, centred by the threshold | ±0.69% | ±0.73% (step 6.14 pF, 1.46% at tt) | impedance, Ceq at 10 kHz at codes 0 and 31, t = 0.8 V |
| C2 and wiring at t over the MIM corners | ±1.1% | included in the calibrated error: 0.48% at tt, -0.96% at ss_cold, +0.94% at ff_hot | calibrate, function_corners |
| Residual offset after auto-zero (60 nA) | ±0.2% | 102.6 to 142.1 nA without mismatch, up to 201 nA in the samples: ±0.34 to 0.47%, 0.67% at worst | calibrate, copier_residual and copier_residual_corners (missed) |
| Noise frozen by the copier (60 nA, 3 sigma) | ±0.6% | 108.6 to 188.5 nA rms over the samples at tt (cd4befc): ±1.1 to 1.9% at 3 sigma | aznoise, .noise estimate at the copier's gate, codes 0, 16 and 31 (frozen_noise, missed) |
| Noise integrated on Ctot during the ramp (3 sigma) | ±0.3% | 41 nA rms a trial from 132.7 pA/rtHz at vx over the 5.2 us ramp: ±0.45% at 3 sigma at tt | model bench, in_vx_pa from .noise in the done state (sign-off of 6049452), drawn in the model's yield |
| Ramp current, mismatch | ±0.6% | 0.078 to 0.090% sigma, ±0.27% at 3 sigma | ramp, ramp_mismatch |
| Ramp current over the corners, t from 0.6 to 0.94 V | ±0.3% | -0.08% to +0.06% | ramp, ramp_corner_error |
| Comparator offset and kickback (3 sigma) | ±0.4% | 0.31 to 0.37 mV sigma at 0.94 V: ±0.33% at 3 sigma on the 0.34 V swing | comp, comp_offset |
| Output conductance over the ramp's 0.34 V | ±0.2% | Rp at least 1.54 MOhm at 100 Hz: 0.34 V / 1.54 MOhm averages 0.11 uA, ±0.37% | impedance, parallel_resistance |
| a's release current at vx when the copier samples (30 nA) | ±0.15% | +46 nA at tt, +86 nA at ff_hot and -1.35 uA at ss_cold without mismatch, -1.74 to +2.57 uA over the samples | calibrate prints a_release_na; most of it is stored and cancelled with the offset, and only its change over the ramp remains |
| Ramp capacitance against the capacitance at 10 kHz | ±0.2% | not measured separately | |
| Total | 3.6% | calibrated error from -2.48% to +2.41% over the 30 samples | calibrate, ceq_calibrated (met) |

Three lines miss their budget: the copier's residual, the frozen noise and a's release current. Each is measured in a run that holds t or a in a state that the ramp does not see, so their sum overstates the error, which the whole-circuit runs measure directly. The frozen noise cannot be seen in these runs at all, since ngspice's devices are silent in a transient, so ceq_calibrated does not contain it. At its present 108.6 to 188.5 nA rms, it adds about 0.6% rms to each sample.

The stretch of 2% is missed in 3 of the 30 samples (-2.48% and -2.02% at ss_cold samples 3 and 9, +2.41% at ff_hot sample 6).
