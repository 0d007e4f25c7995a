# Offset comparator idle current at ff_hot

The first cut of tokap_ocomp drew 117 nA at ff_hot with its clock low, against 1 uA for all calibration blocks together.

## Cause

The second clock inverter had a 2 um pfet at L = 0.15 um. Its output is low while clk is low, so the pfet is off with the whole supply across it, and at ff_hot such a device leaks about 70 nA per micron.

## Fix

That pfet is 0.35 um long, like every other pfet in the cell that is off while clk is low. The idle current is 1.0 nA at ff_hot, 0.78 nA at tt and 0.68 nA at ss_cold (scratch transient of the cell alone, averaged 1.5 us after the last decision, schematic figures).
