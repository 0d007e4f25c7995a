# Ramp mismatch

The ramp current has a sigma of about 1.4% (3 sigma about 4.2%) in a 30-sample run at tt, against an aim of 0.5% at 3 sigma. This is not met.

Nearly all of it comes from the copy of the bias current. The copy and the bias block's diode are both W=4 L=2 (8 um2), so their threshold difference has a sigma of about 1.7 mV, and at 10 uA gm/Id is about 10, which gives 1.6% sigma on its own. The p mirror (1024 um2 low-Vt units) adds about 0.4%.

Neither device can be enlarged inside tokap_ramp alone, because the copy must match the diode in the bias block. Reaching 0.5% at 3 sigma would take a diode and copy of several hundred um2 each in strong inversion, which in turn costs the headroom that the copy's cascode needs at ss_cold.
