# Offset comparator kickback onto vx

tokap_ocomp judges vx, open from t, against vthr, which the bench drives through 1 kOhm with 10 pF. A scratch transient of the first cut, with its input on 0.5 pF behind 100 kOhm, showed the input pulled down by 11 mV (ss_cold) to 14 mV (ff_hot) when the tail turned on, and a 3 mV input was judged the wrong way at every corner. In the whole circuit at ff_hot the kick on vx was 17 mV, and the last decision of the search read an offset of +0.17 uA as falling.

## Cause

The tail pulls the pair's common source down by about 0.4 V, and the pair's gate capacitance couples that step onto both gates. vthr barely moves, so the whole kick on vx is differential. vx also carries about 1.3 pF once open, not the 0.5 pF first assumed, so half a DAC step integrates only about 15 mV in a cycle, less than the kick.

## Fix

The pair's second gate sits on its own reference node, a 1.25 pF MIM that is cleared to vthr together with vx and released with it. The kick and the clear gates' charge then move both gates alike, and the comparator sees only what the offset adds to vx in the open cycle. The pair stays at 2 um2 a side (2.4 mV sigma).
