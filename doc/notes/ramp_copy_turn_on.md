# Ramp current at the start of calibration

## Cause

The copy of the reference carries no current while cal is low, so its channels and the nodes inside its stack sit at vss. When cal rises they rise by up to 0.5 V, and their gate charge kicks rbias up by 80 to 260 mV. The first cut had three copy stacks for a 1:1 p mirror at 30 uA, about 45 pF on rbias, and rbias was still 16 to 22 mV high when the first ramp began 2.5 us after cal. The p mirror was slow to start too, since pg rested at vdd and the copy had to slew the units' gates down at 10 uA. The first ramp ran 2.8% high at tt, 11% at ff_hot and 19% at ss_cold.

## Fix

- A single copy stack feeds a 1:3 p mirror, and the stacks are no larger than matching needs, about 17 pF on rbias in all. The kick is as large, but it decays with the reference's time constant of about 0.5 us and is under 0.7 mV when the first ramp begins.
- pg is pulled to vss while cal is low. When cal rises the mirror starts with too much current, and its diode lifts pg in a few hundred ns.

What matters is the charge that the first trial's ramp delivers, so the ramp bench averages the current over the 52 cycles of that ramp, from 2.5 us after cal, against the settled current (ramp_first_pct). Schematic figures, ramp bench without mismatch (runs build/ramp_final2_C): +0.019% at tt, +0.057% at ss_cold and +0.031% at ff_hot. The current 50 ns after a later steer is within 0.04% of its settled value at every corner.
