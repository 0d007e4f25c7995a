# Parallel resistance over the filter's range

The impedance testbench now holds t at 0.5, 0.8 and 1.1 V, since the PLL may park the filter anywhere in that range, and judges all nine sweeps (three codes at each level). With the last stage as it stood, the row held at 0.8 V but fell to 0.35 MOhm at 0.5 V and to 1.37 MOhm at 1.1 V (tt, code 31).

## Cause

At 0.5 V the last stage's n cascode sat in triode: ncas put its source at 0.39 V, so it kept 0.11 V against a Vdsat of 0.125 V. At 1.1 V the p half ran out the same way at ss_cold, where pcas is lowest. The stage-3 units (pfet W/L = 2 at 6 µA, nfet W/L = 1) needed close to 0.3 V each, which left no window between the two ends at every corner. Raising pcas only moved the problem onto the p bottom devices.

## Fix

- The stage-3 units and the trim slices are wider (pfet 6/1.5 µm, later 5/1.25 µm at the same W/L for phase margin, nfet 4/1 µm, W/L = 4), which brings their Vdsat near 0.2 V. The trim script follows through P_UNIT and N_UNIT.
- The ncas diode in tokap_bias is W = 0.5 um instead of 0.42 um. A wider diode (0.7 um) met 0.5 V at ff_hot, but it put the stage-1 and stage-2 nMOS bottoms in triode at ss_cold and moved k by 6%.

Figures on the schematic, lowest of the nine sweeps (`signoff sim signoff/tokap.toml impedance --corner CORNER`):

| Corner | rp_100hz_mohm | where | rs_1mhz_ohm, highest |
|---|---|---|---|
| tt | 2.99 | code 31, 0.5 V | 773 |
| ss_cold | 1.77 | code 31, 1.1 V | 637 |
| ff_hot | 3.22 | code 31, 0.5 V | 923 |

The planted fault tests/faults/cmul_short_cascode.patch (p cascode of the last stage at L = 0.5 um) brings the row down to 1.18 MOhm at ss_cold.
