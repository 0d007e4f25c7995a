# Comparator offset from the latch and the precharge devices

## Cause

A 30-sample mismatch run on the first working cut gave 0.98 mV sigma against the 0.47 mV that 1.4 mV at 3 sigma allows. Gate-offset probes on single devices showed three sources besides the pair:

- the n half of the latch, whose offset reached the input divided by only 4 to 8, and by about 2 at 1.25 V, where the full tail put the pair in strong inversion;
- the 0.15 um precharge devices on xa and xb, with about 20 mV sigma each, reaching the input with a factor of 0.02;
- the pair itself at 160 um2 a side.

## Fix

- The tail is split. A weak device (W=1, L=0.5) starts the evaluation, so the pair integrates in moderate inversion, and a strong one (W=4) joins about 2 ns later to regenerate.
- A pfet shorts xa to xb until the strong tail is on. It hides the precharge mismatch, which an nfet could not do near vdd.
- The pair grows to 280 um2 a side.

The sigma from 30 samples is now 0.27 to 0.42 mV (3 sigma 0.8 to 1.27 mV) at 0.6, 0.94 and 1.25 V, at all three corners.
