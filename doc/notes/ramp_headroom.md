# Ramp headroom above 1 V at ss_cold

The headroom rule of the Tokap architecture (Budgets) keeps every output device saturated for t from 0.45 to 1.25 V at ss_cold and 1.71 V. The ramp meets it from 0.45 to 0.94 V, the range that calibration uses, and misses above.

## Cause

The source resistors of the p mirror take 0.34 V at ss_cold with res high, and the units, cascodes and steering switch need about 0.3 V more. With vs at 1.69 V the output leaves saturation near t = 1.05 V.

## Result

Schematic figures, ramp bench (runs build/ramp_final2_C), current against 30 uA:

| Corner | t = 0.45 V | t = 0.6 V | t = 0.94 V | t = 1.25 V |
|---|---|---|---|---|
| tt | -0.02% | -0.02% | -0.03% | -0.58% |
| ss_cold | -0.06% | -0.06% | -0.08% | -4.31% |
| ff_hot | +0.06% | +0.06% | +0.06% | -0.12% |

A smaller drop across the resistors would buy the headroom back only by giving up the matching above, which the error budget needs more than the range above 0.94 V.
