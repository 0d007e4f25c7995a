# Noise frozen by the copier

Each auto-zero ends by opening the sampling switch, which freezes on the hold capacitor whatever noise the copier's gate carries at that instant. The error budget in the Tokap architecture (section Budgets) allows 60 nA rms of frozen current. The first circuit froze 460 to 490 nA.

The aznoise testbench (benches/aznoise.sp) holds the auto-zero state, with cal and az high, t held at vrst and a free, and runs .noise at the copier's gate from 1 kHz to 1 GHz. The frozen current is the gate's total noise times the copier's gm, which the testbench takes from a 0.1 µA DC step at vx. It also prints the density at 1 MHz referred to vx (in_vx_1mhz_pa).

Figures on the schematic (`signoff sim signoff/tokap.toml aznoise --corner CORNER`, codes 0, 16 and 31):

| Corner | az_noise_na | in_vx_1mhz_pa | gm_copier_us |
|---|---|---|---|
| tt | 112 to 176 | 74 to 116 | 109 |
| ss_cold | 118 to 185 | 73 to 114 | 136 |
| ff_hot | 109 to 172 | 74 to 117 | 92 |

The row is missed by a factor of two to three at every corner.

## Cause

The copier's loop is now 2 to 2.3 MHz wide (see the note on the copier), so the noise that matters lies between a few hundred kHz and a few MHz. The current noise at vx there is 70 to 110 pA/√Hz, against the 40 pA/√Hz that the budget assumes. Any voltage noise in series with the pair's input reaches vx as 27·2πf·C times that voltage, 2.5 mS at 1 MHz, so 40 pA/√Hz needs less than 16 nV/√Hz at the pair's input.

At tt, code 16 and 1 MHz, the largest shares at vx are:

| Device | Share (pA/√Hz) | What it is |
|---|---|---|
| tokap_bias xmr2 | 39 | vcm replica, triode drop |
| tokap_bias xmp1 | 32 | pbias diode, through the vcm replica's sources |
| tokap_bias xmn2 | 25 | nbias diode, through the tails |
| tokap_cmul xm1, xm2 | 23 each | input pair |
| tokap_bias xmp5a, xmp5b | 21 each | vcm replica's sources |
| tokap_cmul xt1 | 18 | tail |

vcm and its replica make about 60 pA/√Hz of the 91 pA/√Hz total. The pair alone gives 33 pA/√Hz, which by itself nearly fills the budget.

## Attempts

Attempt 1 is the copier's retune recorded in the note on the copier. The figures below are the largest of codes 0, 16 and 31 at tt, with the multiplier core extracted and the other blocks on their schematics (`signoff sim signoff/tokap.toml aznoise --corner tt --out build/NAME`). Each filter or capacitor was also run through the calibrate testbench at tt (`signoff sim signoff/tokap.toml calibrate --corner tt --samples 0 -j 1 --out build/NAME`), since it must not leave a moving at the copier's sample.

| Attempt | Change | az_noise_na | a_release_na | resid_offset_na | Runs |
|---|---|---|---|---|---|
| kept design | the copier of attempt 1 | 177.6 | +110 | −110.3 | azn_k1_tt, cal_k1_tt |
| 2 | 41 kOhm and 5 pF (0.2 µs) on nbias and on vcm at tokap_bias's outputs | 139.9 | +16980 | −100.7 | azn_f1_tt, cal_f1_tt |
| 3 | hold capacitor 12 pF instead of 8 pF | 152.7 | +106 | −118.0 | azn_h12_tt, cal_h12_tt |
| 4 | 100 kOhm ahead of vcm's own 1.8 pF, and 100 kOhm with 1 pF on nbias | 157.3 | −344 | −72.4 | azn_f5_tt, cal_f5_tt |
| kept design, rerun | as above, with the first trial's release printed | 179.4 | +45.8 | −102.6 | azn_b0_tt, cal_b0_tt |
| 5 | 41 kOhm and 10 pF on nbias and on vcm, bypassed with start copies until about 2 µs after en | 132.5 | −419.6 | −89.8 | azn_b5_tt, cal_b5_tt |
| 6 | attempt 5 with the bypass timer latched and its gates off pbias | 133.3 | −414.7 | −89.6 | azn_b6_tt, cal_b6_tt |

Attempt 2 fails at the start. The replica and the nbias diode are fed by 5 µA each and must charge the filter capacitors, so vcm was still 7 mV low and rising 2 mV per 100 ns at the first sample. Attempt 3 lets the first trial's copier slew from 0 V at its 20 µA bias for half of the auto-zero step, and in a transient of the calibrate deck its gate still moved 6.4 mV in the last 100 ns, against 0.3 mV with 8 pF, while the first trial's offset can reach 17 µA. Attempt 4 settles well enough for the later trials, and the last trial's residual improves, but vcm is still moving when the first trial samples and a's release there grows from +110 to −344 nA. All three are reverted.

The calibrate testbench also prints a's release at the first trial alone (a_release_first_na), and vcm and nbias at the first trial's sample against their levels at the last trial's (vcm_first_mv, nbias_first_mv) with their drift over the 100 ns before it (vcm_slew_first_mv, nbias_slew_first_mv). On the kept design, rerun on the extracted core, the first trial is the worst of the five at every corner, and none is within 30 nA:

| Run | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|
| kept design | +45.8 | −1345.8 | +85.9 | cal_b0_tt, cal_b0_ss_cold, cal_b0_ff_hot |
| attempt 5 | −419.6 | +403.8 | no result | cal_b5_tt, cal_b5_ss_cold, cal_b5_ff_hot |
| attempt 6 | −414.7 | +1044.1 | −126.0 | cal_b6_tt, cal_b6_ss_cold, cal_b6_ff_hot |

The figures are a_release_first_na in nA, with no mismatch. The later trials release 5 to 15 nA at tt, about 70 nA at ss_cold and about −38 nA at ff_hot in all three designs. At ss_cold the copier's turn-on at the first auto-zero pulls pbias down by about 2.8 mV, vcm follows it, and on the kept design vcm is still falling 155 µV per 100 ns at the sample.

Attempt 5 puts 41 kOhm (res_high_po, 0.35 µm wide and 40 µm long) between the nbias diode and the nbias pin and between the vcm replica and the vcm pin, with 10 pF at each pin, and keeps the devices that tokap_bias feeds itself (pcas, the vhold sinks) on the diode's side. A transmission gate bypasses each resistor from en's rise. While it is closed, a start copy of four branches, each repeating the diode's or the replica's devices at their own current, is joined to the pin and charges the capacitor. The copies' gates follow pbias only while the bypass is closed and are then pulled to vdd. A capacitor charged from en's rise by eight pmos in series, each the size of the pbias diode, opens the bypass 1.96 µs after en at tt, 2.16 µs at ss_cold and 1.79 µs at ff_hot. The filters lower az_noise_na at code 31 from 179.4, 186.7 and 175.2 nA to 132.5, 140.0 and 128.9 nA at tt, ss_cold and ff_hot (azn_b0 and azn_b5 at each corner), and at code 0 from 114.1, 118.9 and 111.4 nA to 84.2, 89.4 and 81.7 nA. vx in the auto-zero state does not move (0.77 to 0.79 V). The noise testbench's vn_1mhz_nv at code 31 falls from 44.1 to 30.8 nV/√Hz and its vn_int_uv from 88.4 to 72.7 µV (noise_b0_tt, noise_b5_tt). The offset testbench's systematic figures do not change (offset_b0_tt, offset_b5_tt), since no DC current flows in the filter resistors. All of these come from the extracted core with tokap_bias on its schematic.

The start fails. When the bypass opens, each line has settled on its driver, but the drivers are still moving. vcm and nbias follow pbias, vcm by about 2 mV per mV, and pbias is still recovering until about 2 µs after en from cal's rise (0.4 µs after en, with a 4.4 mV kick on iref at tt) and from the core's own start. The filtered line then follows its driver through a slow mode of about 0.6 µs, the resistor and the driver's own resistance into 10 pF. At tt the first sample sees vcm 0.83 mV above its last-trial level and falling 109 µV per 100 ns, and nbias falling 57 µV per 100 ns. In 5.5 µs transients of the same deck at tt, a's release at the first trial was −335 nA with the filter on nbias alone and −82 nA with it on vcm alone (start/v15_tt, start/v16_tt), so nbias is the more sensitive line. A bypass held through the first sample did not help either (−463 nA, start/v17_tt), because the capacitors slow the lines' start and pbias settles later with them. At ff_hot attempt 5 did not finish within the testbench's 30 minutes: the timing capacitor crept through the first inverter's threshold, and the inverter chain's chatter held the simulator to steps of 0.1 ns.

Attempt 6 latches the timing capacitor high once the bypass opens, and moves the series pmos's gates from pbias to the start copies' gate line, since their charge lifted pbias by 5 mV as the capacitor reached vdd. Its noise is that of attempt 5 within 1 nA (azn_b6 at each corner, 133.3 nA at tt and code 31), and the noise testbench gives 30.9 nV/√Hz and 72.9 µV (noise_b6_tt). The last trial's residual improves from −102.6 to −89.6 nA at tt and from −142.1 to −128.3 nA at ff_hot, and moves from −103.8 to −104.7 nA at ss_cold. The code, ceq_err_pct, idc_done_ua, a_resid_mv and tcal_us are those of the kept design at every corner, and idd_idle_ua moves by less than 0.8 µA. The first trial's release is still far beyond 30 nA at every corner, so attempts 5 and 6 are reverted.

## What is left

The noise shares at tt and code 31 (integrated from 1 kHz to 1 GHz, times the copier's gm) show where the rest lies. tokap_bias makes 128 nA of the 178 nA, mostly the nbias diode (72 nA), the vcm replica's triode drop (61 nA), the pbias diode (48 nA) and the replica's sources (34 nA each). tokap_cmul makes 123 nA, mostly the tails (45 and 24 nA), the pair (32 nA each device), the first mirror (35 nA) and the source devices between the pair's halves (24 nA each). With both bias lines filtered as in attempt 2 the bias part falls to 35 nA and the total to 130 nA, so the row needs the chain's own current noise at vx cut to about 40% as well, and a start of vcm and nbias that settles a filter of a few µs before the first auto-zero.

A filter slow enough to matter on either line carries pbias's recovery from the start into the first sample. It can be kept only once pbias and iref settle well before 2 µs after en, which means a smaller kick from cal's rise, or once the first trial's release is allowed to reach a few hundred nA. The kept design itself misses 30 nA at the first trial at every corner.
