# Offset DAC bits kicking the shared bias lines

In the first whole-circuit runs of the offset search, a bit that turned on moved vx by the same 1 to 2 uA whether it was worth 16 steps or one, and every later decision of the search went the same way.

## Cause

A bit that was off left its cascode drain open, so its units fell out of saturation, and a p bit's drain node charged up to vdd. Turning the bit on then pulled that node down to its working level through vx, and the units' gate charge changed by about 60 fC at the MSB. That charge landed on pbias and nbias, which the core shares: vcm moved by 7 mV, a followed it, and 27 C da/dt at vx swamped the offset under test for several hundred ns.

## Fix

Each bit steers its current either to vx or to a dump at the far rail, so every unit of a powered array stays in saturation whatever the code. Both arrays are powered while cal is high, which includes the whole search. Once done only the array of the sign found stays on, so the DAC draws the full scale of one array with its half step and the unit of its cascode level, about 11.7 uA at tt, whatever the code. The bits and the half step change only how current is steered, and the bias lines see no change of load during the search.
