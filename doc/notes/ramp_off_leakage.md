# Ramp current with cal low at ff_hot

## Cause

The low-Vt mirror units leak about 0.6 nA/um at ff_hot with their gates at vdd, and the first cut drew 41 nA there with cal low. A series switch at the common source of the units brought this to 20 nA, but a pull-up on the cascode gate vcp still fed the cut node backwards through the bias cascode and the 38 kOhm resistor.

## Fix

The common source node vs is switched from vdd by a regular pfet, the cascode bias resistor hangs from vs rather than vdd, and vcp is left without a pull-up. The current from vdd with cal low is 9 nA at ff_hot.

The degenerated mirror of the present ramp keeps the same switch at vs and rests pg at vss, and draws 0.1 nA at ff_hot with cal low (ramp bench, ramp_off_na).
