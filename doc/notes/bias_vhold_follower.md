# vhold recovery after t's reset

## Cause

vhold came from a class A replica at 20 uA with 6.4 pF. Resetting t from 0.94 to 0.60 V pulls about 5 pC from a through the base capacitor, and the replica can source only its bias current, so a 2-cycle hold left tens of mV on a. In a scratch deck with the hold switch of tokap_cmul and a 15 pF base capacitor kicked from 0.94 to 0.60 V, a was still 75 mV low after 200 ns at tt, 88 mV at ss_cold and 49 mV at ff_hot. The replica also no longer matched vcm once vcm's replica took a triode drop in place of its lvt diode: vhold sat 190 mV above vcm at tt.

Two first cuts of a follower failed. With the follower's level shift fed from a pfet whose drain sat 0.5 V above vcm's, the replica carried 10% less than vcm's at ss_cold and vhold sat 24 mV low. With eight 64 um2 follower units, their gate capacitance coupled the kick into the follower's gate and vhold overshot by 23 mV at ff_hot.

## Fix

vhold is an nfet follower at 10 uA. A copy of the vcm replica sets vr, a diode above it sets the follower's gate, and eight follower units at the diode's current density repeat its Vgs. The follower sources whatever the kick asks for. The follower and its diode have their bodies at their sources, in deep n-well, so that the gate stays within the pfet's headroom at ss_cold (1.43 V). vg and vhold are pulled to vss while en is low, because a follower cannot pull vhold down quickly at the next start.

Schematic figures from the scratch deck (op and transient runs of tokap_bias alone):

| Corner | vhold against vcm | vhold 200 ns after the kick | vhold 300 ns after | a 300 ns after, tokap_cmul's switch | a 300 ns after, lvt switch |
|---|---|---|---|---|---|
| tt | +3.2 mV | -10.5 mV | -4.5 mV | -12.0 mV | +0.7 mV |
| ss_cold | -5.3 mV | -10.4 mV | -6.8 mV | -95 mV | -0.3 mV |
| ff_hot | +9.4 mV | -4.1 mV | -0.1 mV | -0.4 mV | +1.0 mV |

At ss_cold the hold switch of tokap_cmul (nfet W=2, pfet W=4, both 0.15 um and regular Vt) is nearly off at 0.94 V, and a recovers far more slowly than vhold. An lvt switch (nfet W=8 L=0.15, pfet W=16 L=0.35) lets a follow vhold within a few mV at 200 ns at every corner. vhold is within 5 mV of its level 0.8 us after en rises, at every corner.

The follower and its replica take 15.5 uA at tt, 4.5 uA less than the class A replica did, and tokap_bias draws 35.9 uA from vdd plus the 10 uA of iref. The other branches alone already take about 30 uA with iref, which is the bias budget.
