# Comparator offset from the latch and the precharge devices

## Cause

A 30-sample mismatch run on the first working cut gave 0.98 mV sigma against the 0.47 mV that 1.4 mV at 3 sigma allows. Gate-offset probes on single devices showed three sources besides the pair:

- the n half of the latch, whose offset reached the input divided by only 4 to 8, and by about 2 at 1.25 V, where the full tail put the pair in strong inversion;
- the 0.15 um precharge devices on xa and xb, with about 20 mV sigma each, reaching the input with a factor of 0.02;
- the pair itself at 160 um2 a side.

## Fix

- The tail is split. A weak device starts the evaluation, so the pair integrates in moderate inversion, and a strong one (W=4) joins about 2 ns later to regenerate.
- A pfet shorts xa to xb until the strong tail is on. It hides the precharge mismatch, which an nfet could not do near vdd.
- The pair grows to 280 um2 a side.

That cut gave 0.27 to 0.42 mV sigma over 30 samples.

## Second round

The comparator bench now searches each sample's offset at 0.6, 0.94 and 1.25 V, one decision a run from the tracking operating point. Over 10 samples at tt the cut above gave 0.43 mV at 0.94 V and 0.48 mV at 1.25 V, too close to the 0.45 mV of the error budget. Probes of 10 mV on single gates put the latch's n pair at a gain of 16, 9 and 4 at the three common modes, and every other device at 0.008 or less.

- The pair is 560 um2 a side (0.2 mV sigma).
- The latch's n pair is 36 um2 a device.
- The weak tail is W=1 L=1, half as strong, so the pair stays in moderate inversion at 1.25 V too.

Schematic figures, `signoff sim signoff/tokap.toml comp --corner C --samples 10` (runs build/ramp_km_tt8, build/ramp_kmf_ss_cold, build/ramp_kmf_ff_hot), sigma of the offset:

| Corner | 0.6 V | 0.94 V | 1.25 V | Slowest decision |
|---|---|---|---|---|
| tt | 0.26 mV | 0.32 mV | 0.90 mV | 15.6 ns |
| ss_cold | 0.26 mV | 0.31 mV | 0.48 mV | 22.5 ns |
| ff_hot | 0.28 mV | 0.37 mV | 0.75 mV | 12.7 ns |

The threshold sits at 0.937 V, so the 0.94 V figure is the one the error budget counts. At 1.25 V one sample (seed 9) reaches 2.1 to 2.8 mV, and its offset grows with common mode as a latch offset divided by a falling gain does.

Note that the mismatch draws depend on ngspice's compatibility mode. signoff starts ngspice with ngbehavior=hsa, and a scratch run of the same deck without that setting gives other samples: point SPICE_USERINIT_DIR at the spice folder of a signoff run to repeat one of its samples.
