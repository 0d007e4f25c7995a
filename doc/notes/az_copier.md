# Range, drain level and loop of the offset copier

The first copier in tokap_az took offsets up to about 8 µA, held vx at 0.74 V while it tracked, and closed its own loop at about 18 MHz (63 µS on 0.55 pF). The chain's offset needs the systematic part plus 5σ, which is 14.4 µA at ss_cold and code 31 with the matched core (see the note on the core's matching). The calibrate testbench printed −122 nA of residual at tt against a 60 nA budget.

## Cause

The range was set by the 10 µA bias source. Scaling it alone did not work: at ss_cold the copier's cascode gate at nbias (0.85 V) left the copier at 0.11 V of drain voltage, in triode, and the bias source's cascode at pbias did the same to the source. A wide loop freezes more noise and buys nothing, since eight cycles need a time constant of only about 0.1 µs.

## Fix

- The bias source is four units of 5 µA from pbias, so the copier sinks 3 to 37 µA and takes ±17 µA. A DC current of ±17 µA into vx in the auto-zero state leaves vx between 0.49 and 0.92 V at every corner.
- Both cascodes take their gates from weak diodes inside tokap_az (xld for the n cascode, xlp for the p cascode), fed with 5 µA each only while cal is high.
- The copier is an nfet_01v8_lvt at W/L = 5.4/4 µm, which puts vx at 0.77 to 0.79 V while it tracks, at every corner. That is the middle of the 0.6 to 0.94 V that t spans during the ramp, so the chain's output conductance adds no first-order residual.
- The hold capacitor is 8 pF (63 × 63 µm) and the sampling switch is 3 µm wide with a 1.5 µm dummy, which keeps the switch's pole with vx well above the loop.

The stability testbench shows the copier's own loop in the auto-zero state, from the share of a test current at vx that the copier returns (`signoff sim signoff/tokap.toml stability --corner CORNER`, codes 0 and 31):

| Corner | pm_copier_deg | fc_copier_mhz | tau_copier_ns |
|---|---|---|---|
| tt | 89.7 | 2.1 | 76 |
| ss_cold | 88.3 | 2.3 | 68 |
| ff_hot | 89.8 | 2.0 | 80 |

The calibrate testbench, which also carries the charge injection of the sampling switch, prints the residual after auto-zero (`signoff sim signoff/tokap.toml calibrate --corner CORNER --samples 0 -j 1`):

| Corner | resid_offset_na | a_release_na |
|---|---|---|
| tt | −52.7 | −2778 |
| ss_cold | −192.5 | −3275 |
| ff_hot | −50.0 | −3344 |

The residual meets 60 nA at tt and ff_hot and misses at ss_cold. The same runs print a's release current at the copier's sample near −3 µA at every corner, a hundred times its 30 nA line, so a is still moving when the copier samples. A run at tt with the first vcm replica (an lvt diode) gave −26 µA and 812 nA of residual, so the new replica is not its cause.

## Sampling before rejoining vx

The output switch closed on azb while the sampling switch still conducted, for the two gate delays that sam takes behind az. vx fell from the copier's 0.78 V towards t's 0.60 V in that time, and cg followed it by 0.6 mV, which the copier then held as about 65 nA. The output switch now closes on the NOR of az and sam, so it joins vx to vok only once sam has fallen, and opens on az's rise before sam rises. The step on cg at the sample fell to 37 µV (calibrate deck stopped after two trials, tt).

The calibrate testbench took a's position for a_release_na at the instant that az crossed half supply. The edge itself moves a by about 0.5 mV at that instant, after the copier has let go, and this step made most of the −2.6 to −3.3 µA printed before. The window now ends 2 ns before the edge.

## What is left of the residual

At tt the residual of the last trial is made of the following parts (calibrate deck stopped after two trials, and a DC sweep of vx with the copier's gate held, code 16):

| Part | Share (nA) |
|---|---|
| t settling through the reset switch after vx, 0.18 V above it, rejoins it | about −60 |
| the chain's output conductance over the same 0.18 V | −38 |
| the copier's own output conductance | −17 |
| a still settling from the disturbance of az's rise | +25 to +36 |

The first three come from vx sitting at the copier's level while it tracks and at vrst while the residual is read. During the ramp t spans 0.6 to 0.94 V around the copier's level, so the ramp sees the conductance terms with about zero mean. The residual row reads them at t = vrst all the same.

## Attempts on the residual

Figures at tt, with the multiplier core extracted and the other blocks on their schematics, `signoff sim signoff/tokap.toml calibrate --corner tt --samples 0 -j 1 --out build/NAME`.

| Attempt | Change | resid_offset_na | a_release_na | Run |
|---|---|---|---|---|
| 0 | before (edge-timed a_release) | −174.0 | −2601 | cal_base_tt |
| 1 | output switch closes only after sam falls, a_release window ends before the edge | −110.3 | −788 | cal_sw1_tt |
| 2 | charge compensation of the start (see the note on the ramp's turn-on) | −110.3 | +110 | cal_k1_tt |
| 3 | bias source's cascode xbc 1 µm long instead of 0.5 µm | −114.5 | +108 | cal_kx_tt |

Attempt 2 leaves the last trial alone. It moves a_release_na, which is the worst of the five trials and was set by the first. The first trial's +110 nA is a settling after az's rise, which in that trial lifts cg from 0 V at the copier's 20 µA bias.

At ff_hot the kept design reads −131.8 nA of residual and +203 nA of a_release_na (run build/cal_k1_ff, `--corner ff_hot`).

Attempt 3 was meant to take a third of the copier's own share (a DC sweep of vx gave 5.5 nA less at every code), but the whole run read 4 nA worse, so xbc is back at 0.5 µm and the design stands as after attempt 2. The residual still misses 60 nA after three recorded attempts. The parts that are left lie in the chain's output conductance and in how t settles after the reconnect, which are the core's and the filter's.
