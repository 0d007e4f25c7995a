# Ramp current at the start of calibration

## Cause

The copy of the reference carries no current while cal is low, so its channels and the nodes inside its stack sit at vss. When cal rises they rise by up to 0.5 V, and their gate charge kicks rbias up by 80 to 260 mV. The first cut had three copy stacks for a 1:1 p mirror at 30 uA, about 45 pF on rbias, and rbias was still 16 to 22 mV high when the first ramp began 2.5 us after cal. The p mirror was slow to start too, since pg rested at vdd and the copy had to slew the units' gates down at 10 uA. The first ramp ran 2.8% high at tt, 11% at ff_hot and 19% at ss_cold.

## Fix

- A single copy stack feeds a 1:3 p mirror, and the stacks are no larger than matching needs, about 17 pF on rbias in all. The kick is as large, but it decays with the reference's time constant of about 0.5 us and is under 0.7 mV when the first ramp begins.
- pg is pulled to vss while cal is low. When cal rises the mirror starts with too much current, and its diode lifts pg in a few hundred ns.

What matters is the charge that the first trial's ramp delivers, so the ramp bench averages the current over the 52 cycles of that ramp, from 2.5 us after cal, against the settled current (ramp_first_pct). Schematic figures, ramp bench without mismatch (runs build/ramp_final2_C): +0.019% at tt, +0.057% at ss_cold and +0.031% at ff_hot. The current 50 ns after a later steer is within 0.04% of its settled value at every corner.

## Charge taken back at the start

The copy still gave up its channel charge to rbias when cal rose, and so did the pbias branch of tokap_bias to iref when en rose. iref rose by 98 mV and pbias fell by 46 mV at tt, vcm followed pbias and was still moving 0.11 mV per 100 ns at the first auto-zero sample, which put a's release current at −790 nA in the first trial.

Each stack now has a MOS capacitor of the same device on its gate line whose source and drain are driven by the inverse of the stack's enable: xkc (18 × 20 µm) in tokap_ramp on rbias, driven by calb, and xkb (9 × 20 µm) in tokap_bias on iref, driven by enb. When the enable rises its channel forms and takes back about the charge that the stack gives up. The sizes were set at tt from a transient of the calibrate deck: 14 µm left iref 0.29 mV high at the first sample and 28 µm left it 0.76 mV low, so xkc is 18 µm.

The calibrate testbench prints the kicks (`signoff sim signoff/tokap.toml calibrate --corner tt --samples 0 -j 1`, extracted core, run build/cal_kx_tt, which differs from the kept design only in the copier's xbc): iref_kick_mv = 4.35 and pbias_kick_mv = 4.19, and vcm_droop_mv fell from 29.7 to 1.9 (run build/cal_k1_tt). Neither capacitor carries current, so the idle current is unchanged.

Over the corners, without mismatch (`signoff sim signoff/tokap.toml calibrate --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/spd2`, extracted core), the kicks are smallest at ss_cold:

| Corner | iref_kick_mv | pbias_kick_mv | vcm_droop_mv |
|---|---|---|---|
| tt | 4.35 | 4.56 | 1.98 |
| ss_cold | 2.00 | 2.82 | 0.90 |
| ff_hot | 7.39 | 6.55 | 6.05 |
