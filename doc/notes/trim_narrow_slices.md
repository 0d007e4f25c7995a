# Systematic offset of the narrow trim slices

With the wider stage-3 units, the offset testbench without mismatch gave 1.0 µA at tt and 2.4 µA at ss_cold at code 31, against at most 0.6 µA at codes 0 and 16. The budget is 1 µA at every corner and code.

## Cause

Bits 0 to 3 are slices of 0.13 to 1 unit, so the script drew them 0.5 to 3 um wide at the unit's length. The narrow lvt pfets carried up to a quarter more current for their width than the 6 um units (1.02 µA in bit 0's pfet against 0.81 µA expected at ss_cold), and the n slices did not follow by the same amount. The two halves then differed at vx, and only at codes that turn those bits on.

## Fix

A slice under 2 um now keeps its W/L with a longer channel, as the script already did below 0.42 um. The limit was swept: 1.5 um left 1.2 µA at ss_cold and 3 um overshot to −1.6 µA at ff_hot.

| Corner | Code 31, 0.42 um (µA) | 1.5 um | 2 um |
|---|---|---|---|
| tt | 1.03 | 0.13 | −0.31 |
| ss_cold | 2.39 | 1.21 | 0.61 |
| ff_hot | 0.41 | −0.29 | −0.65 |

These are op runs of the offset testbench in a scratch deck with the trim array written at each limit.
