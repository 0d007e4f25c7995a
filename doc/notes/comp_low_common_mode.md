# Comparator decision time at 0.6 V and ss_cold

## Cause

At 0.6 V of common mode and ss_cold the nfet_01v8 pair has a threshold of about 0.59 V, so it conducts a few microamps. The first cuts took 30 to 45 ns to decide. Two things made it worse: the kick of the pair's channel charge lowered the held gates by 30 mV, and the drain share of that charge lifted xa and xb up to 0.6 V above vdd, which the pair then had to discharge.

## Fix

- A 0.2 pF MIM from trkb to each hold lifts both gates by about 0.1 V during evaluation. The two MIMs match to 0.1%, so the boost adds no measurable offset.
- xa and xb stay precharged until the pair's channels have formed (el, about 1 ns after en), so the drain charge goes to vdd.

The worst decision with 1 mV is then 15.7 ns, at 0.6 V and ss_cold.
