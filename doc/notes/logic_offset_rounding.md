# Offset search truncating instead of rounding

The first version of the offset search in tokap_cal kept each magnitude bit while vx still moved the way that the sign decision had found. The logic testbench showed residual offsets after done of up to 0.40 uA, always of the sign of the original offset.

## Cause

A successive-approximation search against zero finds the largest code whose correction does not overshoot, which truncates. The residual then runs from zero to a whole step (0.37 uA at tt), before the comparator's own error and the DAC's DNL are added, against the 0.5 uA that the DC current into t may reach once done.

## Fix

While the magnitude is judged, ofs_half switches on half a step of current against the correction (the n half unit when the correction sources, the p half unit when it sinks). The code found is then the nearest one, and the residual lies within half a step of either sign. ofs_half is low during the sign decision and once done. The testbench models both signs with different step sizes (0.37 and 0.41 uA) and checks the code against the rounded ideal; its largest residual is now 0.18 uA.
