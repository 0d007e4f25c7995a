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

Attempt 2 fails at the start. The replica and the nbias diode are fed by 5 µA each and must charge the filter capacitors, so vcm was still 7 mV low and rising 2 mV per 100 ns at the first sample. Attempt 3 lets the first trial's copier slew from 0 V at its 20 µA bias for half of the auto-zero step, and in a transient of the calibrate deck its gate still moved 6.4 mV in the last 100 ns, against 0.3 mV with 8 pF, while the first trial's offset can reach 17 µA. Attempt 4 settles well enough for the later trials, and the last trial's residual improves, but vcm is still moving when the first trial samples and a's release there grows from +110 to −344 nA. All three are reverted.

## What is left

The noise shares at tt and code 31 (integrated from 1 kHz to 1 GHz, times the copier's gm) show where the rest lies. tokap_bias makes 128 nA of the 178 nA, mostly the nbias diode (72 nA), the vcm replica's triode drop (61 nA), the pbias diode (48 nA) and the replica's sources (34 nA each). tokap_cmul makes 123 nA, mostly the tails (45 and 24 nA), the pair (32 nA each device), the first mirror (35 nA) and the source devices between the pair's halves (24 nA each). With both bias lines filtered as in attempt 2 the bias part falls to 35 nA and the total to 130 nA, so the row needs the chain's own current noise at vx cut to about 40% as well, and a start of vcm and nbias that settles a filter of a few µs before the first auto-zero.
