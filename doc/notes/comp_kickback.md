# Comparator kickback onto inn

## Cause

With the input pair's gates tied straight to inp and inn, the first cut put 35 mV on inn when clk rose. The channel charge of the 160 um2 pair (about 0.37 pC) is drawn from the gates as the tail falls. inp sits on 460 pF and barely moves, but inn sees only 10 pF behind 1 kOhm, so the kick is nearly all differential. Every 1 mV decision then went the same way, and a trial on t would have been judged about 35 mV low.

## Fix

The gates are sampled. A low-Vt transmission gate per input tracks onto a 1.6 pF MIM hold while clk is low, and opens before the tail turns on. The channel charge then lands equally on the two holds and becomes common mode. The kick on inn during a decision is under 0.1 mV.

The holds give their charge back to inp and inn when the switches close after the decision, about 1 mV on a 460 pF node and 30 mV on inn at tt. This happens after the decision, and inn recovers with its own 12 ns time constant. You must allow the inputs to settle before the next decision, so the comparator bench keeps clk low for 250 ns between decisions, as the strobe does for many cycles between trials.
