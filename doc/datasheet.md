# Tokap datasheet

Tokap is the large capacitor of a type-II PLL loop filter, made small. It presents 420 pF at the filter node from a 15 pF cap_mim_m3_1 base capacitor, multiplied by 28 through a current-mode multiplier with exponential current scaling, and it trims itself to 420 pF at power-up with a successive-approximation search against a 30 uA ramp. The filter around it is the usual one: the multiplied capacitor C1 in series with a 4 kOhm res_high_po R, both shunted by a 40 pF MIM C2, so that the zero lies near 95 kHz and the pole near 1.09 MHz. You use it in place of a plain 420 pF MIM array, which would take about 0.21 mm2 of the lane's floor plan.

The circuit is SKY130 (sky130A) with 1.8 V devices only, for 1.71 to 1.89 V and -40 to 95 C.

## How it works

The base capacitor C sits between the filter node t and the sense node a. A degenerated nfet_01v8 pair in unity-gain feedback holds a at vcm and returns the current of C through its sense output vo. Its triode degeneration devices take their gates from a replica diode on the pair's midpoint, so the pair's transconductance, and with it the series resistance and the loop's crossover, does not follow the supply and falls by about a quarter from -40 to 95 C. Three cascaded, cascoded mirror stages of ratio 3 copy that current 27 times into vx, which is joined to t once calibration is done, so the node sees C (1 + 27) = 28 C. A 5-bit binary trim array in parallel with the last stage sets its ratio to 3 (0.78 + 0.44 code / 31), which spans about ±20% around the middle code. The chain's DC offset current is cancelled during calibration by a current copier (tokap_az) and afterwards by a 5-bit sign-and-magnitude current DAC (tokap_odac) whose code is found at the end of calibration.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vddc | supply | calibration blocks and kit cells; join it to vdd in the chip |
| iref | in | reference current, 10 uA into the pin, from an accurate reference: Ceq after calibration follows it one for one |
| clk | in | 10 MHz clock |
| rst_n | in | logic reset, active low |
| en | in | high calibrates once and holds the code; low powers the IP down and isolates the filter |
| vrst | in | reset level of t during calibration, 0.60 V |
| vthr | in | comparator threshold, 0.937 V at every corner |
| cp | inout | charge-pump pin, joined to vctrl once done |
| vctrl | inout | filter node, to the VCO |
| done | out | calibration finished, the code is final |
| trim[4:0] | out | the code kept (the code found, moved by the C2 table), for readback |

## Calibration

Raise en after the supply, iref and the clock are up, with rst_n released. The filter is isolated from cp while the search runs. Each of the five trials resets t to vrst, lets the copier take up the chain's offset, ramps t with 30 uA for 52 clock cycles and judges t against vthr two cycles after the ramp is steered away, so that neither R nor the multiplier's series resistance is in the judgement. If t ends above vthr the capacitance is still too small and the trial's bit is kept. After the fifth trial the code found is moved by one code where the C2 table says so, a search of six decisions sets tokap_odac at the code kept, and done rises.

| Step of a trial | Cycles | t | Ramp | Copier |
|---|---|---|---|---|
| Hold | 3 | held at vrst | dump | vx joined |
| Settle | 5 | held | dump | vx joined |
| Auto-zero | 8 | held | dump | vx open, tracking |
| Reconnect | 1 | held | dump | holds, vx joined |
| Ramp | 52 | free | into t | holds |
| Stop | 2 | free | dump | holds |
| Strobe | 1 | judged | dump | holds |

The whole search takes 2 synchroniser cycles, 8 start cycles, five trials of 72 cycles and 18 offset-search cycles, 38.9 us from en. en is a level: a low level clears the logic at once, powers the blocks down and opens cp from vctrl, and its release is synchronised, so any pulse starts the search again. Once done, the ramp, the copier and both comparators draw no static current, tokap_odac keeps its code, cp is joined to vctrl and the logic's clock is stopped by the kit's clock-gate cell. The code holds until en falls or the supply is removed. The threshold is vthr = vrst + Iramp T / Ctot - LSB/2 = 0.937 V, where Ctot = Ceq + C2 is what the ramp charges.

![Calibration at the typical corner](datasheet_calibration.png)

The plot shows the typical corner's run of the calibrate bench in `signoff run signoff/tokap.toml` on a clean clone of 51314c9 (extracted core, every other block on its schematic), with that run's frozen-noise draws: the five ramps from vrst, each steered away before t is judged, and done at 38.9 us after en. The search finds and keeps code 11, 422.8 pF at 10 kHz.

## Electrical characteristics

Every figure below comes from `signoff run signoff/tokap.toml` on a clean clone of revision 51314c9, with tokap_cmul extracted from its layout and every other block on its schematic, unless the source column says that it comes from the model or from the logic. The calibrated figures include the noise that the copier freezes at each auto-zero, as an estimate: each run takes its rms from .noise in its own auto-zero state and injects one seeded draw a trial at vx. A range gives the least and greatest value over codes 0, 16 and 31 or over the three levels of t (0.5, 0.8 and 1.1 V) that the bench runs. Mismatch figures are over 10 samples at each corner. The plots on this page, the histogram of the model's draws among them, are drawn from the same run's benches by `make datasheet` (benches/datasheet_plots.py, and layout/plot_layout.py for the layout). The crossings rows give the worst of the four crossings of each process with -40 and 95 C and 1.71 and 1.89 V, with the passives of its corner.

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Corner: process, supply, temperature, passives | | tt, 1.8 V, 27 C | ss, 1.71 V, -40 C, high | ff, 1.89 V, 95 C, low | |
| Ceq error at 10 kHz after calibration, nominal | 4% | 0.67% | 0.44% | 1.01% | calibrate, whole circuit, frozen-noise estimate included |
| Ceq error at 10 kHz after calibration, worst of 10 samples | 4% (stretch 2%) | 2.10% (1 over 2%) | 1.69% | 1.64% | calibrate, whole circuit, frozen-noise estimate included |
| Ceq error before trim, middle code, over the samples | printed | +5.4 to +9.9% | +17.7 to +22.8% | -5.7 to -1.2% | calibrate |
| Calibration time from en to done | 40 us | 38.90 us | 38.90 us | 38.90 us | calibrate |
| Quiescent current once done | 250 uA at tt | 163.7 uA | | | calibrate |
| Current of the calibration blocks once done | 1 uA | 0.10 uA | 0.08 uA | 0.24 uA | calibrate |
| Noise density at vctrl, 1 MHz | 80 nV/rtHz (stretch 50) | 42.0 to 44.4 | 31.2 to 32.8 | 56.1 to 59.3 (stretch missed) | noise, .noise estimate |
| Integrated noise at vctrl, 100 kHz to 10 MHz | 300 uV | 84.0 to 89.4 uV | 69.4 to 72.9 uV | 107.2 to 117.2 uV | noise, .noise estimate |
| Parallel resistance at 100 Hz, least | 1.5 MOhm min | 3.17 MOhm | 1.96 MOhm | 3.04 MOhm | impedance |
| Parallel resistance at 100 Hz, least over the crossings | 1.5 MOhm min | 1.82 MOhm (-40 C, 1.71 V) | 1.80 MOhm (95 C, 1.89 V) | 1.74 MOhm (-40 C, 1.71 V) | impedance |
| Series resistance at 1 MHz, greatest | 1 kOhm | 757.1 Ohm | 613.6 Ohm | 928.9 Ohm | impedance |
| Series resistance at 1 MHz, greatest over the crossings | 1 kOhm | 906.6 Ohm (95 C, 1.71 V) | 876.1 Ohm (95 C, 1.71 V) | 946.9 Ohm (95 C, 1.71 V) | impedance |
| Phase margin through the scaled output, codes 0 and 31 | 50 deg min | 60.0 deg | 64.2 deg | 55.5 deg | stability |
| Phase margin through the scaled output, least over the crossings | 50 deg min | 57.9 deg (-40 C, 1.89 V) | 56.9 deg (-40 C, 1.89 V) | 55.5 deg (95 C, 1.89 V) | stability |
| Phase margin at the sense output | 50 deg min | 97.9 deg | 97.9 deg | 97.9 deg | stability |
| Model against transistors, Ceq at 10 kHz | 3% | 0.02 to 0.25% | 0.04 to 0.08% | 0.02 to 0.41% | model bench |
| Trimmed yield over 1,000 draws | 99% (stretch) | 100% | 100% | 100% | model |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus |
| Routing and DRC violations of the logic | 0 | 0 | | | stock OpenROAD flow |
| Setup and hold slack of the logic, slow corner (ss, 1.60 V, 100 C) | 0 ns min | 46.15 ns, 0.631 ns | | | stock OpenROAD flow, 5% derate |
| Setup and hold slack of the logic, fast corner (ff, 1.95 V, -40 C) | 0 ns min | 48.79 ns, 0.160 ns | | | stock OpenROAD flow, 5% derate |

ngspice's devices are silent in a transient, so the noise that the copier freezes at each auto-zero is added to the calibrated figures as an estimate. Each run's rms came from its own .noise step, 167 to 198 nA over the 33 runs, and its draws moved 0 to 2 of the five decisions. Without the estimate and the C2 table (clean-clone run of 6049452) the worst samples read 1.40%, 2.48% and 2.41% at tt, ss_cold and ff_hot. The frozen noise itself stays over its own budget of 60 nA (111.0 to 184.7 nA at tt over the samples, aznoise in the same run).

## Trimmed yield

The trimmed yield comes from the model, not from transistors. The model bench takes the model's parameters from block simulations at each corner, here in the same run of 51314c9, runs the five trials of the search on the model's trim map for 1,000 seeded parts, and draws for each part its factor and capacitor mismatch, its ramp current mismatch, its comparator offset, and a fresh frozen-noise current and ramp noise in every trial, with the sigmas of model/mismatch.toml (mismatch runs of the offset, ramp, comp and aznoise benches on the earlier revisions that the file names). The copier's residual is applied at the worst corner's 142.1 nA against the ramp at every corner.

| Model figure (1,000 draws) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Parts within 4% after calibration, with the C2 table (without) | 100% (100%) | 100% (98.2%) | 100% (100%) |
| Trimmed error, 99.73rd percentile of its magnitude, with the C2 table (without) | 3.08% (3.08%) | 2.84% (4.48%) | 2.68% (2.49%) |
| Error before trim at the middle code | +4.1 to +9.6% | +14.8 to +24.6% | -6.7 to -2.3% |
| Frozen noise used, rms a trial | 182.3 nA | 194.1 nA | 175.4 nA |
| Across the MIM corner's spread (sigma 4%), 99.73rd percentile, with the C2 table (without) | 2.75% (3.06%) | 3.20% (3.28%) | 2.71% (2.97%) |
| Offset left at t once done, 99.73rd percentile | 0.19 uA | 1.06 uA | 0.21 uA |
| Parts within 0.5 uA once done | 100% | 99.5% | 100% |

Without the C2 table the errors at ss_cold sit near -2.1% on average, from C2 at the high cap corner, the copier's residual and the output conductance, and the frozen noise spreads them past 4% in 18 of 1,000 parts. tokap_cal moves the code found by one code outside codes 7 to 17, which takes the mean at ss_cold to -0.49% and every part within 4%. The page "Correction of C2 from the code found" gives the table and its figures. In the transistor runs of 51314c9 the search found code 3 at ss_cold and 21 at ff_hot and kept 4 and 20, and the nominal errors read 0.44% and 1.01%. The offset left once done exceeds 0.5 uA only in parts whose offset lies beyond tokap_odac's range (10.07 uA sinking at ss_cold).

![Trimmed error over the model's draws](datasheet_trimmed_error.png)

## Impedance and noise

Ceq at 10 kHz, with t at 0.8 V, on the extracted core, from the impedance bench's deck as the model bench runs it:

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 350.1 pF | 392.7 pF | 312.5 pF |
| 16 | 447.6 pF | 502.1 pF | 399.5 pF |
| 31 | 540.9 pF | 605.1 pF | 484.1 pF |

Calibration picks the code that brings Ceq to 420 pF at its own corner and temperature: 11 at tt, 4 at ss_cold and 20 at ff_hot in the nominal runs. The code is not retrimmed when the temperature moves afterwards. Below about 100 Hz the output conductance takes over (Rp of 1.5 MOhm or more), and above about 1 MHz the series resistance (under 1 kOhm) and then the chain's own poles, where C2 already dominates the filter. The model's series resistance, with the chain's lag taken as one pole from its phase at 1 MHz, reads 4 to 5% below the transistors' (882 against 928 Ohm at ff_hot, code 0). The impedance plot shows the multiplied capacitor alone at t, without R and C2, at t = 0.8 V. The figures are judged at t = 0.5, 0.8 and 1.1 V only, so keep the filter within that span.

The noise plot shows the density at vctrl with calibration idle and the filter's DC level held at 0.8 V, at codes 0, 16 and 31. At 1 MHz the fast and hot corner is the noisiest, at 59.3 nV/rtHz, above the 50 nV/rtHz stretch goal.

![Impedance at t at codes 0, 16 and 31](datasheet_impedance.png)

![Noise density at vctrl with calibration idle](datasheet_noise.png)

## Area

The drawn core, tokap_cmul with its 15 pF base capacitor and the 10 pF Cc, takes 537.8 x 140.3 um, 0.075 mm2, against about 0.21 mm2 for a plain 420 pF MIM at about 2 fF/um2. C2 (40 pF) is needed by both. tokap_trim, tokap_az, tokap_odac, tokap_bias, tokap_ramp, both comparators and the logic (277 standard cells in 3,057 um2 after the stock flow) are not drawn yet. The plan's floor plan puts the core under 0.02 mm2, with the transistors under the capacitors, and that is not reached yet.

![tokap_cmul layout](tokap_cmul_layout.png)

## Integration

Keep en low until the supply, iref and the clock are stable, and expect done 38.9 us after en rises. Until then the VCO sees the filter isolated from the charge pump, so start the PLL's frequency acquisition after done. A new calibration, for example after a large temperature step, is a low pulse on en.

The ramp is three times iref, and the search sets Ctot = Iramp T / (vthr - vrst + LSB/2), so the capacitance that calibration leaves is proportional to iref and to the clock period and inversely proportional to vthr - vrst. One millivolt of vthr - vrst is about 0.3% of Ceq. Feed iref from an accurate reference current and run the clock at 10 MHz (the PLL's reference divided down serves), and take vrst and vthr from fixed references, not from the supply, with their errors together well inside the specification's 4%. An untrimmed bias current, or levels taken as fractions of a supply that may lie anywhere from 1.71 to 1.89 V, can use up the whole 4% on their own. The threshold is one value at every corner.

vrst must come from a low-impedance source that absorbs the reset of t in every trial, such as a reference buffer decoupled at the pin. Each reset returns the charge of t, about 460 pF times the 0.34 V of the ramp, into vrst, and vrst must have settled before the copier's auto-zero, because a and t are still moving when the copier samples and it freezes that transient as the chain's offset. A resistive divider of 1 kOhm or more fails the calibration, with or without decoupling at the pin. The figures of this datasheet are for the source of the calibrate bench, 20 Ohm with 1 nF at the pin. vthr can come from a resistive divider on a fixed reference or from a reference buffer, either of which holds it within a millivolt while the comparator strobes.

The charge pump must supply the DC current that is left at t once done, up to 0.5 uA by the design's own budget (see the open items below), as a static phase offset. The impedance holds its figures for t from 0.5 to 1.1 V, where they are judged; keep the VCO's control range inside that span.

The multiplier's sense node a and the mirror gates are high-impedance nodes: route no clock or fast digital line over tokap_cmul.

## Open items

The following rows of the design's own budgets are missed and stay on the sign-off's pending list, each with its figure and reason: the chain's random offset at vx at code 31 (2.03 uA sigma at ss_cold over 10 samples against 2 uA, and 3.88 uA over 30), the copier's residual at the corners (86.2 nA at ff_hot against 60 nA), the noise frozen by the copier (111.0 to 184.7 nA against 60 nA), and the DC current into t once done (0.81 uA worst of 30 samples against 0.5 uA). The floating realization for a differential loop filter is not built.
