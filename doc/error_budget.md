# Error budget of the trimmed capacitance

The search trims the total capacitance at t, Ctot = Ceq + C2 (about 460 pF with C2 at 40 pF), against the ramp. An error eps in the ramp's judgement of Ctot therefore moves Ceq by (Ctot/Ceq) eps, which is 1.095 eps at 420 pF with the nominal C2 (1.107 at ss_cold and 1.085 at ff_hot with the corners' own C2). An error of C2 moves Ceq by as many picofarads the other way, and a quantisation step is a step of the Ceq map, so neither of these is scaled. Every line below is stated in Ceq terms, as a percentage of 420 pF. The Tokap architecture (section Budgets) sets the limit at 4% and the stretch at 2%. Random lines are taken at 3 sigma and add as the root of their squares, and the other lines are taken at their extremes and add linearly.

## Sources of the figures

The model columns are the term_ and budget_ figures that the model bench prints, and you can make them again with `signoff sim signoff/tokap.toml model --corner CORNER --out build/model_terms_CORNER` at tt, ss_cold and ff_hot. They come from the model, not from transistors. The model's block parameters are simulated on transistors, with the multiplier core extracted from its layout; the figures here come from those runs on revision 195d734, where the frozen noise is taken from the whole circuit in the auto-zero state (180.1, 188.8 and 175.1 nA at tt, ss_cold and ff_hot). Its sigmas are those of model/mismatch.toml. Each term follows from the same equations and parameters as the model's draws. A line that the model does not carry is marked as not modelled, and the totals take it at its budget.

The measured column comes from the clean-clone sign-off of revision 237fdaa (`bash .ci/run`, which runs `signoff run signoff/tokap.toml`), with the multiplier core extracted and every other block on its schematic, at tt, ss_cold and ff_hot, unless the line names another run. Sigma figures come from 10 mismatch samples a corner. Where those runs give a fraction of the ramp's judgement of Ctot, the figure here has been multiplied by 460/420 = 1.095.

## Budget

| Line | Budget | Model tt | Model ss_cold | Model ff_hot | Measured | Source of the measured figure |
|---|---|---|---|---|---|---|
| Quantisation, centred by the threshold | ±0.69% | 0.77% | 0.92% | 0.69% | ±0.73% (step 6.14 pF at tt) | impedance, Ceq at 10 kHz at codes 0 and 31, t = 0.8 V |
| C2 and wiring at t over the MIM corners (±12% of 40 pF) | ±1.14% | 0.05% | 1.21% | 1.06% | in the calibrated error, 0.48% at tt, -0.96% at ss_cold, +0.94% at ff_hot | calibrate, function_corners |
| The same after tokap_cal's C2 table | | 0.05% | 0.40% | 0.26% | not run | |
| C2 at the ±12% MIM extreme, without and with the C2 table | | 1.14%, 0.49% | 1.14%, 0.46% | 1.14%, 0.52% | not run | |
| Residual offset after auto-zero (at most 60 nA as the ramp sees it, t at 0.78 V) | ±0.22% | 0.52% | 0.52% | 0.51% | 102.6 to 142.1 nA without mismatch (±0.37 to 0.52%), up to 201 nA in the samples (0.73%) | calibrate, copier_residual and copier_residual_corners (missed) |
| Noise frozen by the copier at the end of each auto-zero (130 nA rms, 3 sigma) | ±1.42% | 1.98% | 2.10% | 1.90% | 109.1 to 189.0 nA rms over the samples at tt, ±1.20 to 2.07% | aznoise on 195d734, whole circuit, .noise at the copier's gate at codes 0, 16 and 31 (frozen_noise, missed) |
| Noise integrated on Ctot during the ramp (3 sigma) | ±0.33% | 0.45% | 0.43% | 0.46% | 132.7 pA/rtHz at vx at tt, 41 nA rms a trial over the 5.2 us ramp | model bench, in_vx_pa from .noise in the done state (sign-off of 6049452) |
| Ramp current, mismatch (3 sigma) | ±0.66% | 0.27% | 0.30% | 0.25% | 0.078 to 0.090% sigma, ±0.30% | ramp, ramp_mismatch |
| Ramp current over the corners, t from 0.6 to 0.94 V | ±0.33% | 0.02% | 0.07% | 0.07% | -0.09% to +0.07% | ramp, ramp_corner_error |
| Comparator offset and kickback (3 sigma) | ±0.44% | 0.31% | 0.30% | 0.36% | 0.31 to 0.37 mV sigma at 0.94 V, ±0.36% | comp, comp_offset |
| Comparator offset without mismatch | in the line above | 0.01% | 0.01% | 0.02% | | |
| The chain's output conductance over the ramp's 0.34 V (Rp at least 3 MOhm at vx) | ±0.22% | 0.16% | 0.28% | 0.09% | Rp at least 1.54 MOhm at 100 Hz, 0.11 uA on average, ±0.40% | impedance, parallel_resistance |
| a's release current at vx when the copier samples (at most 30 nA), and the C1 to C2 redistribution | ±0.16% | not modelled | not modelled | not modelled | +46 nA at tt, +86 nA at ff_hot and -1.35 uA at ss_cold without mismatch, -1.74 to +2.57 uA over the samples | calibrate, a_release_na |
| Ramp capacitance against the capacitance at 10 kHz | ±0.22% | not modelled | not modelled | not modelled | not measured separately | |
| Random lines, root of the squares | 1.67% | 2.13% | 2.24% | 2.07% | | |
| Other lines, linear | 2.76% | 1.38% | 2.87% | 2.30% | | |
| Total | 4.4% | 3.52% | 5.11% | 4.37% | calibrated error from -1.74% to +2.00% over the 30 samples, with the frozen-noise estimate and the C2 table (-2.48% to +2.41% in 237fdaa, without either) | calibrate, ceq_calibrated, clean-clone sign-off of da386d3 (met) |
| Total with the C2 table | | 3.52% | 4.30% | 3.57% | | |
| MIM extreme as a corner term and quantisation uniform, without and with the C2 table | 4.1%, 3.2% | 4.39%, 3.73% | 4.63%, 3.94% | 4.35%, 3.72% | | |

The model bench prints these lines as term_quantisation_pct, term_c2_without_table_pct, term_c2_pct, term_c2_extreme_without_table_pct, term_c2_extreme_pct, term_residual_pct, term_frozen_pct, term_ramp_noise_pct, term_ramp_mismatch_pct, term_ramp_corner_pct, term_comp_pct, term_comp_mean_pct and term_g_out_pct, and the totals as budget_random_pct, budget_systematic_pct, budget_total_without_table_pct, budget_total_pct, budget_mim_extreme_without_table_pct and budget_mim_extreme_pct. No row judges them.

## Totals

Added as above, the budget fails by 0.4%, because it takes the quantisation and the MIM corner at their extremes together. With the quantisation taken as uniform over ±1/2 LSB (sigma 0.40%) and the MIM extreme as a corner term, the extreme corner gives 2.07% systematic and 2.05% random at 3 sigma, 4.1% in all, and 3.2% with the C2 table. The model judged the same way gives 4.35 to 4.63% without the table and 3.72 to 3.94% with it. It exceeds the budget in the frozen noise, the copier's residual and the ramp noise. At the +12% extreme its C2 table leaves 0.46 to 0.52%, because one step of the map there (6.7 to 7.0 pF) is larger than the 4.8 pF that C2 moves.

The model's quantisation line includes the threshold's centring error against each corner's map step (0.04% at tt, 0.11% at ss_cold, 0.03% at ff_hot). Its line of the ramp over the corners compares the ramp current at t = 0.78 V with 30 uA, because the model takes one ramp current and not its change over the ramp. The draws apply the copier's residual at its worse sign, against the ramp, so it shifts every part although the budget adds it as a random line. The lines that the draws apply to every part add up to budget_shift_pct, -0.79% at tt, -2.20% at ss_cold and +0.54% at ff_hot, against the draws' mean error without the table of -0.77%, -2.16% and +0.54% (trim_err_mean_without_table_pct, same runs).

## Lines that miss their budget

The quantisation, C2 at ss_cold (where the MIM sits at +12.7% in the model's parameters), the copier's residual, the frozen noise, the ramp noise, the output conductance and a's release current miss their budget in the measured figures or in the model. The residual and the release current are measured in runs that hold t or a in a state that the ramp does not see, so their sum overstates the error, which the whole-circuit runs measure directly. ngspice's devices are silent in a transient, so the calibrate bench adds the frozen noise as an estimate: one seeded draw a trial at vx, of the rms that its own .noise step gives in the auto-zero state (165 to 201 nA over the 33 runs of da386d3). ceq_calibrated contains it in every sample, and at that level it adds about 0.4 to 0.7% rms of Ceq to each sample.

The stretch of 2% is missed in 3 of the 30 samples (-2.48% and -2.02% at ss_cold samples 3 and 9, +2.41% at ff_hot sample 6).
