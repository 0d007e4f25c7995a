# Comparator idle current at ff_hot

## Cause

The first cut drew 743 nA at ff_hot with clk low. A pfet_01v8 0.15 um long leaks about 67 nA per micron there with its gate off, against 4 pA at 0.25 um, and every inverter whose output was low had one.

## Fix

Every pfet that is off while clk is low is at least 0.35 um long. The idle current is 3.1 nA at ff_hot. The same rule holds for the inverters in tokap_lf and tokap_ramp.

Note that the tail node creeps back up through the pair for microseconds after a decision, so the idle current must be read late: the comparator bench averages from 9 to 10 us.
