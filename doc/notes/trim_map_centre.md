# Centre of the trim map

The first map put 420 pF at code 15.5 at tt, and the corners then needed codes 5 (ss_cold) and 28 (ff_hot), three codes from the top. The untrimmed spread is a ratio, and C2's MIM corner moves C1's target the other way, because the search trims the total capacitance at t: at cap high C1 must end at 415.2 pF, at cap low at 424.8 pF.

## Fix

The map is centred on the codes that the corners need rather than on 420 pF at tt. The needed code is read from Ceq at 10 kHz at codes 0, 16 and 31 (impedance testbench, t at 0.8 V) and the target above, interpolated between the codes. The fixed part of the last stage is 6.8 units against the 3 of its diodes, and the trim adds up to 3.96 units, 0.128 units a code.

| Corner | Ceq at code 0 (pF) | code 16 | code 31 | Target (pF) | Code needed |
|---|---|---|---|---|---|
| tt | 333.3 | 426.2 | 514.2 | 420.0 | 14.9 |
| ss_cold | 371.9 | 475.2 | 571.3 | 415.2 | 6.7 |
| ff_hot | 297.0 | 379.9 | 459.6 | 424.8 | 24.5 |

These are schematic figures from `signoff sim signoff/tokap.toml impedance --corner CORNER --samples 0`. The corners sit 6.5 codes or more from either end, and the factor's spread of 1.5% σ at ss_cold (offset testbench, 10 samples) is about 1.1 codes, so every sample keeps more than one code of range. The calibrate testbench found codes 16, 7 and 24 at tt, ss_cold and ff_hot, with 2.27%, 0.29% and 1.06% of error (`signoff sim signoff/tokap.toml calibrate --corner CORNER --samples 0 -j 1`).
