# Cascode bias levels

With ncas at 0.79 V the nmos cascodes in tokap_cmul left their bottom devices at 60 mV, in triode, and the stage-2 reset source carried 3.2 uA instead of 5 uA.

Cause: the cascode devices carry their current at a Vgs near 0.73 V, body effect included, so ncas needs about 1.0 V to leave 0.25 V across the device below.

Fix: the ncas diode in tokap_bias is a weak device (W = 0.42 um, L = 4 um at 2.5 uA), which sets ncas near 1.03 V at tt; the pcas diode was made stronger (L = 1.5 um) to bring pcas to 0.86 V. Bottom devices now see 0.25 to 0.35 V at tt.
