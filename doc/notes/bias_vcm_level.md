# Level of vcm

The first replica put vcm at 1.50 V, which left the pair's drains with almost no headroom at 1.71 V.

Cause: the replica's lower diode (W = 1 um, L = 2 um at 2.5 uA) sat near 0.75 V, well above the 0.35 to 0.45 V that the pair's tails need.

Fix: the lower diode is a wide nfet_01v8_lvt (W = 10 um, L = 1 um), which brings vcm to 1.16 V at tt. The plan asks for 1.0 to 1.1 V at ss_cold; that corner is still to be checked.
