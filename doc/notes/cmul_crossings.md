# Impedance and phase margin at the crossings of supply and temperature

The locked corners pair fast transistors with heat and slow ones with cold, so the core had never been run fast and cold or slow and hot. Judged at every crossing of the three corners with -40 and 95 C and 1.71 and 1.89 V, the extracted core with every other block on its schematic missed three rows (`signoff sim signoff/tokap.toml stability impedance --at temp=-40,95 --at vdd=1.71,1.89 --samples 0` on a02ef91):

| Row | Worst crossing | Result | Limit |
|---|---|---|---|
| phase_margin | ff, -40 C, 1.89 V, code 31 | 44.2 deg (47.8 at tt, 49.5 at ff and 1.71 V) | 50 deg min |
| series_resistance | ss, 95 C, 1.71 V, code 0 | 1041.2 Ohm (1001.6 at tt) | 1 kOhm |
| parallel_resistance | ff, -40 C, 1.71 V, code 31, t = 1.1 V | 1.25 MOhm (1.33 at tt) | 1.5 MOhm min |

## Cause

The first two follow the pair's transconductance gmo. The series resistance is about 1/((1 + k) gmo) and the scaled loop crosses over near k gmo over the capacitance at t. The pair runs in weak inversion, where gm falls as it heats (144 to 100 uS from -40 to 95 C), and the triode Msd devices had their gates at vdd, so their resistance rose as the mobility fell (6 to 17 kOhm between the sources over the crossings) and fell with the supply. gmo therefore fell by 40% from cold to hot and rose by 6% more from 1.71 to 1.89 V. The crossover at code 31 ran from 7.2 MHz at ff_hot to 14.5 MHz at ff, -40 C, 1.89 V, past the zero of Cc and into the poles of d1 and g3p. The gm, Msd resistance and gmo figures in this note are operating-point estimates of the schematic at the crossings, with gmo taken as 1/(1/gm + Rsd/2), from an op deck that is not kept in the repository. The crossover frequencies are the stability bench's own.

The parallel resistance follows the last stage's p units. pcas came from a weak diode at a fixed 2.5 uA, while the core's class-A current, the difference of a tail and a bias reset, runs 50% higher at -40 C than at 95 C. The units' Vdsat grows with it, and at ff, -40 C they kept 0.21 V against 0.21 V of Vdsat with t at 1.1 V, where the p cascode had 0.40 V across it.

## Attempts

Each attempt was a variant netlist on a copy of the project, run on the extracted core at all twelve crossings with the command above.

1. **Msd gates from a replica diode.** A regular-Vt diode (0.5/6 um) at 1 uA from pbias sits on the pair's midpoint sm, and Msd (2.3/1 um) takes its gate, so the overdrive is the replica's and no longer the supply's. The tails carry the extra 0.5 uA each. gmo no longer moved with vdd but still fell by 31% from cold to hot, and the rows read 52.5 deg at ff, -40 C, 1.89 V and 974.7 Ohm at ff, 95 C, 1.71 V, each with under 3% of margin.
2. **An lvt replica (kept).** With the replica at 0.42/8 um lvt and Msd at 2.6/1 um, the replica's Vgs less the Msd threshold grows faster with heat than the square-root law, and Msd loses resistance as the pair loses gm. gmo falls by about a quarter from cold to hot, and the worst crossings read 54.3 deg (ff_hot itself) and 944.4 Ohm (ff, 95 C, 1.71 V), and 55.5 deg and 946.9 Ohm with the pcas of attempt 5.
3. **A longer pcas diode at its fixed current** (l = 2 and 2.6 um). The cold crossings rose to 1.83 MOhm or more, but at 95 C and 1.71 V the p cascode left saturation with t at 1.1 V and the row fell to 0.76 and 0.40 MOhm.
4. **The pcas diode fed a copy of the class-A current.** A tail-like sink and a reset-like source feed the diode their difference, so its drop follows the units' current. At 1.47 times the core's currents every crossing read 1.73 MOhm or more, but stage 2's p units, in triode at ss_cold until then, came into saturation, and the chain offset at ss_cold rose by 8% (offset bench, 30 samples, paired on the same draws against a diode that reproduces the former pcas there).
5. **The same at three quarters of the core's currents, diode 0.42/2.8 um (kept).** The worst crossing reads 1.74 MOhm (ff, -40 C, 1.71 V, code 31, t = 1.1 V). On the same paired draws the chain offset at ss_cold rises by 5% (2.49, 3.15 and 3.88 uA sigma at codes 0, 16 and 31 over 30 samples) and the factor spread falls by 5% (1.90% at code 0).

## Design kept

The figures below come from `make crossings` with the circuits of 51314c9, with the extracted core and every other block on its schematic. The page "Block benches at the crossings" gives every crossing.

| Row | Before (a02ef91) | Now |
|---|---|---|
| phase_margin, worst crossing | 44.2 deg (ff, -40 C, 1.89 V) | 55.5 deg (ff, 95 C, 1.89 V) |
| phase_margin, ff, -40 C, 1.89 V | 44.2 deg | 57.6 deg |
| series_resistance, worst crossing | 1041.2 Ohm (ss, 95 C, 1.71 V) | 946.9 Ohm (ff, 95 C, 1.71 V) |
| series_resistance, ff_hot | 901.2 Ohm | 928.9 Ohm |
| parallel_resistance, worst crossing | 1.25 MOhm (ff, -40 C, 1.71 V) | 1.74 MOhm (ff, -40 C, 1.71 V) |
| parallel_resistance, ss_cold | 1.54 MOhm | 1.96 MOhm |

The series resistance at ff_hot itself rises by 28 Ohm, since gmo there is now a little lower, and the phase margin at ff_hot rises by 1.4 deg. The quiescent current at tt reads 163.7 uA, against 159.0 uA before (calibrate bench in `signoff run signoff/tokap.toml` on clean clones of 51314c9 and da386d3).

The model's mismatch sigmas in model/mismatch.toml were not refreshed from the new circuit. They come from the 10-sample runs that the file names, and the paired runs above show the chain offset and the factor spread moving by about 5% with this change, which is well inside the spread of a 10-sample estimate.
