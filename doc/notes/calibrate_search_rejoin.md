# Offset search upset by the charge that vx returns to t

The first offset search opened vx from t for two cycles of each decision and joined it again for the third. In a whole-circuit run at tt, each decision after the sign moved vx up by 0.6 to 1 uA whatever the bit under test, and the search cleared every magnitude bit.

## Cause

In two open cycles a few microamps take vx several hundred mV from t, up to a rail. Joining it again puts that charge (up to 0.45 pC) into t at once, where only Cc and the base capacitor answer on that time scale, so t and a stepped by 15 to 50 mV. The core then settled a for several hundred ns, and 27 times C da/dt at vx was far larger than the offset under test when the next decision opened vx one cycle later.

A second disturbance came from the ramp. Switching its bias off when the search began pulled vcm down by 40 mV, which recovered over about 1.5 us and moved a with it.

## Fix

- vx stays open from t for the whole search, so the core's loop never sees the charge that vx gathers. Each decision first clears vx to vthr through a 5 kOhm gate in tokap_ocomp, then lets the offset move it for one cycle, and the comparator judges it against vthr. t ends each trial within a ramp step of vthr, so the offset is measured at the level where the trials left it.
- The ramp stays on, steered to its dump, until done. The copier has its own enable (copy), which falls when the search begins.

With both changes a and vcm stay within 2 mV during the search (scratch whole-circuit run at tt, schematic).
