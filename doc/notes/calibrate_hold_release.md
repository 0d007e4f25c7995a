# Copier sampling a's settling current

In the first whole-circuit run at tt the first trial ramped t by only 0.25 V at code 16 where 0.33 V was due, and the copier's gate sat at 0.93 V instead of about 0.74 V.

Cause: vhold came from a 2.5 uA replica with 0.8 pF. At start-up it had to charge the 15 pF base capacitor through the hold switch, which takes several microseconds at that current, and in later trials t's reset coupled about 4 pC into a and pulled vhold down by 100 mV. With a held away from vcm the follower and the chain railed, so when a was released it settled with a long tail, and the copier stored that settling current (about 27 times C da/dt) as if it were offset.

Fix: vhold is a replica of eight repeated units at 20 uA with 6.4 pF, so it charges a within the start phase and recovers from the kick within the hold. The hold now lasts 5 cycles and the settle step 7, so a is released with a few mV of error and settles for 1.5 us before the copier samples. The trial is 76 cycles and the search 39.1 us. The calibrate run at tt then printed a_resid_mv = -1.4 (the follower's own offset) and a capacitance error of -1.2%. The longer trial uses most of the margin to the 40 us limit.
