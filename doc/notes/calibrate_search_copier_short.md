# Offset search with vx shorted through the copier's sampling switch

The offset search opens vx from t with az high while the copier is off (its enable low). In the first whole-circuit run at tt with tokap_az as it stands, vx fell to about 0.1 V as soon as the search opened it, every decision read vx below vthr, and the search ended at +31 (full scale, sourcing). The DC current into t once done was 18.7 uA, later 12.4 uA with the resized core, against 0.5 uA.

## Cause

In tokap_az the sampling switch from vx to the copier's gate closes whenever az is high, and the pull-down that turns the copier off holds that gate at vss whenever the copier's enable is low. Together they tie vx to vss through two small switches.

## Fix

tokap_az must close its sampling switch only while both az and its enable are high, so that az high with the enable low opens vx from t and leaves the copier's gate alone. With the sampling switch driven by az and the enable through a NAND and an inverter (a patched copy of the cell in a scratch netlist, nothing else changed), the same run at tt found -1 and left -0.007 uA into t once done, with code 12 and a Ceq error of 0.49%. The calibrate figures of the project stand on the cell as committed until tokap_az is changed.

A second effect of the copier's turn-off remains with that change. When the enable falls, the cascode gates pc and nc switch to the rails and couple the floating cascode sources past them (bs to 1.92 V, cs to -0.20 V at tt). bs then bleeds through the copier's bias cascode into vx for several hundred ns, which pushed vx up by about 1.5 uA during the sign decision and at ff_hot turned an offset of -0.63 uA into a code of 0. Clamping bs to vdd and cs to vss while the enable is low (tried in the same scratch netlist) shortened the overshoot, but vx still rose by about 0.4 V within 20 ns of the search starting and was still moving in the sign decision's open cycle at tt. The copier's turn-off must leave vx within a few tens of nA of its offset 100 ns after the enable falls, which is part of the same change to tokap_az.
