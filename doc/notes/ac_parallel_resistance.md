# Parallel resistance at high codes and at ff_hot

This note describes the core before its last stage was lengthened (see the note on the parallel resistance of the first cut). The sign-off run of this revision meets the row at every corner and code, with 1.74 MOhm at ff_hot and code 31 as the lowest value.

The impedance testbench holds t at 0.8 V with a source and an ammeter, puts the multiplier in the done state (az and cal low, so vx is joined to t and the copier is off), and reads the equivalent parallel resistance from Re(Y) at 100 Hz. The specification requires at least 1.5 MΩ at every corner. On the schematic the row is missed at three of the nine points.

| Corner | Code 0 (MΩ) | Code 16 (MΩ) | Code 31 (MΩ) |
|---|---|---|---|
| tt | 2.44 | 1.90 | 1.51 |
| ss_cold | 2.39 | 1.90 | 1.35 |
| ff_hot | 1.70 | 1.33 | 1.07 |

Rp falls as the code rises at every corner, so the enabled trim slices add conductance at vx in parallel with the last stage. At ff_hot the conductance is 0.59 µS at code 0 and 0.93 µS at code 31, against 0.67 µS allowed by the limit. The budget in the Tokap architecture (section Budgets) is 10 MΩ at this point, about seven times what the schematic gives. Even code 31 at tt keeps only 0.5% of margin.

The fix belongs in the output resistance of the last stage and of the trim slices at vx (tokap_cmul and tokap_trim). You can check a change with the impedance bench at ff_hot alone, since that corner and code 31 set the worst case.

## Standing current into t

The same bench prints the DC current that the source must feed into t in the done state (idc_t_ua). This current is the chain's own offset, which is not cancelled once the copier is off, so in the PLL the charge pump must supply it for as long as the filter runs.

| Corner | Code 0 (µA) | Code 16 (µA) | Code 31 (µA) |
|---|---|---|---|
| tt | 3.44 | 4.46 | 3.83 |
| ss_cold | 1.20 | 1.59 | 0.02 |
| ff_hot | 8.33 | 10.75 | 11.50 |

No row of the specification holds this current, but 11.5 µA at ff_hot is large against a typical charge-pump current and will show up as a static phase offset. At ff_hot and code 31 the stage-3 nMOS cascode carries 56.3 µA and the pMOS cascode 48.0 µA, so the imbalance is systematic and does not come from mismatch.
