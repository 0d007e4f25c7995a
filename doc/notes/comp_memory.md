# Comparator memory from the SR latch

## Cause

A NAND SR latch on oa and ob loaded the two nodes unequally: the input of the gate whose output was low had its channel formed, so it carried more capacitance. The side that had lost the last decision fell faster in the next one, and 1 mV decisions repeated the previous result at every corner.

## Fix

Each latch output drives an identical inverter, and a NOR SR latch follows the inverters. Both inverters are in the same state at the start of every decision. With 250 ns of precharge between decisions the comparator resolves 0.2 mV in both directions at every corner.
