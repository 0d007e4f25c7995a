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
