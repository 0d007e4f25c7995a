# Matching of the multiplier core

The offset testbench (benches/offset.sp) holds the core, its trim, tokap_az and tokap_bias in the done state with t at 0.8 V through an ammeter. It prints the DC current that the chain puts into t (the chain offset at vx), a against vcm (the follower offset) and the multiplication factor k from a ±0.2 µA DC step into a, at codes 0, 16 and 31. The matching budget in the Tokap architecture (section Budgets) asks for 2 µA σ at vx, 4 mV σ at a and 2% σ on k.

The first circuit gave 10 to 15 µA σ at vx, 17.5 mV σ at a and 5% on k (10 samples at tt).

## Cause

The p mirrors are pfet_01v8_lvt, whose Vt mismatch constant in the kit is 10.9 mV·µm, not the 5.9 mV·µm of pfet_01v8. The standard pfet cannot replace it, because its Vsg of 1.3 to 1.6 V at the mirror currents leaves the pair's drains no headroom at 1.71 V. Units of 0.5 µm² therefore had 15 mV σ each, about 8% of their current.

Every error before stage 2 reaches vx nine times over, and the sense output vo sets the balance for the whole chain, so its single unit counted 27 times. Stage 1 also carried 15 µA of class-A current, of which the stage-2 reset removed 10 µA again. The offset in amperes scales with that current, and so did its share at vx.

Larger units alone do not close the gap. The scaled loop crosses unity at 6 to 15 MHz, set by k·gmo over the 10 pF of Cc, and gmo is held by the series resistance. Four times the area in the first mirror cost 8 deg of phase margin at ff_hot and halved the offset.

## Fix

The bias is now reset at the pair's drains instead of before stage 2. Two long pfets (xra, xrb) supply 4.8 µA of each side's 6.5 µA, so the loads, vo and stage 1 run at 1.7 µA and stage 1 feeds the stage-2 diodes directly. The stage-2 reset, with its pfet mirror, is gone. A mismatch between xra and xrb moves only a against vcm, because the follower rebalances vo.

The mirror units were made larger and run deeper in strong inversion, within the phase margin:

| Group | Before | Now |
|---|---|---|
| pair loads, vo and stage 1, pfet | 1/0.5 µm | 1/2 µm (gm/Id near 5) |
| the same, nfet | 0.5/0.5 µm | 1/4 µm |
| stage 2, both halves | 1/0.5 and 0.5/0.5 µm | 2/2 µm |
| stage 3 and trim, pfet | 2/1 µm | 6/1.5 µm |
| stage 3 and trim, nfet | 1/1 µm | 4/1 µm |
| tails | 2/2 µm | 4.3/4 µm |

The phase margin that the larger first mirror costs is bought back by a 2 kOhm res_high_po in series with Cc and a 1.35 pF MIM at nb (see the note on the core's phase margin).

Figures on the schematic, 10 samples a corner (`signoff sim signoff/tokap.toml offset --corner CORNER --samples 10`):

| Corner | vx, code 0 (µA σ) | code 16 | code 31 | a − vcm (mV σ) | k, code 16 (σ/mean) |
|---|---|---|---|---|---|
| tt | 1.19 | 1.69 | 2.03 | 1.65 | 1.18% |
| ss_cold | 1.63 | 2.30 | 2.75 | 1.78 | 1.53% |
| ff_hot | 0.92 | 1.32 | 1.59 | 1.59 | 1.16% |

The follower offset and k meet their budgets at every corner. The chain offset meets 2 µA at ff_hot and at codes 0 and 16 at tt, and misses at ss_cold (codes 16 and 31) and at tt code 31. Most of what is left comes from vo's pfet and the stage-1 and stage-2 pfets. Each further step in their area costs phase margin, and the series resistance at ff_hot (923 Ohm at code 0) leaves little room to buy it back with more roll-off at nb.

The systematic part, without mismatch (`signoff sim signoff/tokap.toml offset --corner CORNER`), is at most 0.71 µA at every corner and code (0.51 to 0.71 µA at ss_cold).

## Extracted layout

With the core drawn and extracted, the stage-3 and trim pfet units were shrunk from 6/1.5 µm to 5/1.25 µm and the pair from 20/2 µm to 12/1.5 µm to win back phase margin (see the note on the core's phase margin). Both keep their W/L. The p units' Vt mismatch grows by a fifth, which shows in k, and the pair's only in a against vcm.

Ten samples are too few to compare two layouts, because the extracted netlist numbers its devices anew and each layout draws other samples. At tt with 30 samples (`signoff sim signoff/tokap.toml offset --corner tt --samples 30`) the figures before and after the change are:

| Extracted core | vx, code 0 (µA σ) | code 16 | code 31 | a − vcm (mV σ) | k, code 0 (σ/mean) | k, code 16 | k, code 31 |
|---|---|---|---|---|---|---|---|
| 6/1.5 µm p units, 20/2 µm pair | 1.87 | 2.46 | 3.13 | 2.01 | 1.38% | 1.38% | 1.37% |
| 5/1.25 µm p units, 12/1.5 µm pair | 1.85 | 2.31 | 2.81 | 2.16 | 1.57% | 1.49% | 1.42% |

With 10 samples a corner on the final core, the chain offset is 1.62 to 2.80 µA σ at code 0, 1.95 to 3.40 µA at code 16 and 2.29 to 3.94 µA at code 31, the largest at ss_cold each time. The follower offset is 2.06 to 2.49 mV and k spreads by 1.11% to 1.60%. The systematic offset at vx is −0.43 to 0.74 µA.

## Attempts

The chain offset rows (chain_offset_code0, chain_offset_code16 and chain_offset_code31) ask for at most 2 µA σ at tt, ss_cold and ff_hot. ss_cold is the worst corner, so each attempt was judged there first, on the schematic and on the extracted core, with 10 samples each time. Note that 10 samples are too few to compare small steps, and that the extracted netlist numbers its devices anew, so each layout draws other samples. For that reason each attempt was also checked against a DC sensitivity sweep on the schematic at ss_cold. That sweep puts 1 mV in series with the gate of every MOSFET of the core and the trim, one at a time, and scales the change of the current into t by the kit's σVt of that device (10.89 mV·µm for pfet_01v8_lvt, 3.36 mV·µm for nfet_01v8). The root sum of squares is the σ that many samples would give.

1. **Units of 2 µm² at 1.7 µA, bias reset at the pair's drains** (the sizing under Fix and Extracted layout above). The extracted core gives 2.05, 2.48 and 2.89 µA at tt (the sign-off run of this revision) and 2.80, 3.40 and 3.94 µA at ss_cold (codes 0, 16 and 31, `signoff sim signoff/tokap.toml offset --corner ss_cold --samples 10 --out build/off_base_ss`), and meets all three rows at ff_hot. The schematic core gives 2.31, 2.72 and 3.12 µA at ss_cold (`signoff sim signoff/tokap.toml offset --corner ss_cold --samples 10 --schematic --out build/off_sch_ss`). The sweep predicts 2.86 µA at code 0 and 4.46 µA at code 31 on the schematic. It also shows where the variance comes from at code 31: xvop alone carries 40%, the three xs1p units 14%, the stage-2 p half on p2 14%, the stage-3 diodes xp3 and xn3 16%, and xn2 5%. The pair loads xpa and xpb and the mirror xpbm add almost nothing (under 6 µA/V against 367 µA/V for xvop), because the follower rebalances vo.

2. **Larger units on side b, smaller MIM at nb.** Side b (nb, p2 and g3n) reaches vx through one more mirror than side a, and xcnb already slows it below crossover, so capacitance on its nodes costs little phase margin. xnb, xvon and xs1n1 to xs1n3 went from 1/4 µm to 2/8 µm, and xp2 and xs2p1 to xs2p3 from 2/2 µm to 4/4 µm. Both keep their W/L, so the headroom does not change. With xcnb at 22.5 × 22.5 µm the scaled loop gained phase margin (60.8 deg at ff_hot) but the series resistance at ff_hot rose to 980.8 Ohm, so xcnb was cut to 18 × 18 µm (about 0.65 pF). On the schematic at ss_cold the rows read 2.14, 2.52 and 2.88 µA against 2.31, 2.72 and 3.12 µA for attempt 1 with the same draws (`signoff sim signoff/tokap.toml offset --corner ss_cold --samples 10 --schematic --out build/a2b_sch_ss`). The sweep predicts 2.68, 3.45 and 4.17 µA. On the extracted core the rows read 1.81, 2.54 and 3.07 µA at ss_cold (`signoff sim signoff/tokap.toml offset --corner tt,ss_cold,ff_hot --samples 10 -j 1 --out build/fin_off`). Phase margin, series resistance and noise all improved (see the table below). This is the design kept.

3. **Longer units on d1.** xpa, xpb, xpbm, xvop and xs1p1 to xs1p3 went from 1/2 µm to 1/3 µm on top of attempt 2, to lower both σVt and gm/Id of the largest term. On the schematic at ss_cold the rows read 1.90, 2.23 and 2.52 µA (`signoff sim signoff/tokap.toml offset --corner ss_cold --samples 10 --schematic --out build/a3_sch_ss`), but the spread of k rose to 2.17% to 2.19% against 2%, and the extracted core kept only 49.1 deg of phase margin at ff_hot and code 31 (`signoff sim signoff/tokap.toml stability --corner ff_hot -j 1 --out build/a3_stab_ff`). At ss_cold the d1 units already run with their Vsd at 0.36 V against a Vdsat of 0.30 V, so the longer units leave saturation, and their copies then follow the drain voltage that each cascode sets, which is the likely cause of the larger spread of k. The extra gate area on d1, the slowest node of the scaled loop, costs the phase margin. Not kept.

4. **Stage-3 n units at 8/2 µm and d1 units at 1/2.5 µm.** The stage-3 n half sits on g3n, on side b, and its 4/1 µm units run in weak inversion (gm/Id near 17 at ss_cold). Four times their area at the same W/L, in the core, the trim (`N_UNIT` in the trim writer) and the calibrate testbench's replica, together with half the step of attempt 3 on d1, gave 1.80, 2.19 and 2.49 µA on the schematic at ss_cold and a spread of k of 1.78% to 1.86% (`signoff sim signoff/tokap.toml offset --corner ss_cold --samples 10 --schematic --out build/a4_sch_ss`). The extracted core kept 55.1 deg at ff_hot and 933.6 Ohm. The systematic offset at code 31, however, reached 1.95 µA at ss_cold against chain_offset_systematic's ±1 µA. The trim slices under one unit (bits 0 to 2) no longer match the 8 µm unit. At 2 to 4 µm wide they carry a fifth to a third more current for their W/L, at 8 µm wide with a longer channel a quarter to a half less, and as stacks of 8/2 µm units about 15% more. Each of these bits moved the offset by 0.1 to 0.7 µA. With none of the three slice shapes within ±1 µA, the design went back to attempt 2.

### Design kept

Figures on the extracted core with attempt 2, 10 samples a corner (`signoff sim signoff/tokap.toml offset --corner tt,ss_cold,ff_hot --samples 10 -j 1 --out build/fin_off`):

| Corner | vx, code 0 (µA σ) | code 16 | code 31 | a − vcm (mV σ) | k, code 0 (σ/mean) |
|---|---|---|---|---|---|
| tt | 1.35 | 1.90 | 2.31 | 1.92 | 0.38% |
| ss_cold | 1.81 | 2.54 | 3.07 | 2.11 | 0.73% |
| ff_hot | 1.05 | 1.48 | 1.80 | 1.81 | 0.38% |

chain_offset_code0 is met at every corner. chain_offset_code16 misses at ss_cold, and chain_offset_code31 at tt and ss_cold. Note that the sweep predicts 2.68 µA at code 0 and ss_cold, so the 10 samples of this layout draw low, and the code-0 row has little margin. The systematic offset is −0.30 to 0.70 µA.

The guard rows on the extracted core after the change (`signoff sim signoff/tokap.toml stability --corner tt,ss_cold,ff_hot -j 1 --out build/fin_stab`, the same for impedance, and noise at tt and ff_hot):

| Row | Attempt 1 | Attempt 2 | Corner |
|---|---|---|---|
| phase_margin | 54.3 deg | 58.1 deg | ff_hot, code 31 |
| series_resistance | 948.5 Ohm | 933.5 Ohm | ff_hot |
| parallel_resistance | 1.62 MOhm | 1.61 MOhm | ss_cold |
| noise_1mhz | 61.3 nV/√Hz | 60.7 nV/√Hz | ff_hot |

What is left is on side a: xvop and the xs1p units on d1 (about 60% of the variance), the stage-3 p diodes on g3p and xn2 on n2. These are the nodes that set the scaled loop's phase margin, and attempt 3 shows that d1 has neither headroom at ss_cold nor margin for more area. Closing the rows needs less class-A current at vo, which the last stage's class-A margin during the ramp forbids without a bias reset, or less wiring on d1 than the drawing has reached (see the note on the core's phase margin).

The whole circuit still calibrates at tt with attempt 2 in the extracted core: ceq_err_pct is 0.43% against 4%, with a class-A margin of 41% and tcal_us at 38.9 µs (`signoff sim signoff/tokap.toml calibrate --corner tt -j 1 --out build/fin_cal_tt`, nominal run). The core's own configuration passes DRC, LVS and core_gain (`signoff run signoff/tokap_cmul.toml -j 1`).

## The code-0 row in the whole sign-off

With attempt 2 the code-0 row read 1.81 µA σ at ss_cold, so it came off the pending list. In the clean-clone sign-off of the revision that also carries the new devices of tokap_bias and tokap_az, the same row read 3.02 µA, with 3.73 and 4.64 µA at codes 16 and 31. The core and its layout were the same in both runs. The extra devices change the order in which the mismatch samples are drawn, so the core's units get other draws, and ten samples do not pin a sigma to better than about ±25%. The sensitivity sweep's 2.68 µA at code 0 was the better guide. The row is back on the pending list with the sign-off's figure, and a row is taken off only when the sweep as well as the samples put it under its limit.
