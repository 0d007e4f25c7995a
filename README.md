# Tokap

Tokap is a self-calibrating multiplied capacitor for the type-II loop filter of a SKY130 clock-synthesis PLL. It presents 420 pF from a 15 pF cap_mim_m3_1 base capacitor through a current-mode multiplier with exponential current scaling (factor 1 + k1 k2 k3 = 28), and a successive-approximation search trims it at power-up. The filter around it is the usual one: the multiplied capacitor C1 in series with a 4 kOhm res_high_po, both shunted by a 40 pF MIM C2, with the zero at 95 kHz and the pole at 1.09 MHz. You use it where a plain 420 pF MIM array would take most of a lane's analog area.

The multiplier senses the current of the base capacitor with a degenerated nfet_01v8 pair in unity-gain feedback (the sense output vo, joined to the capacitor's lower plate a) and copies it 27 times through three cascaded, cascoded mirror stages of ratio 3 into the filter node t. The triode Msd devices take their gates from a replica diode on the pair's midpoint, so the pair's transconductance, and with it the series resistance and the scaled loop's crossover, no longer follows the supply and falls by about a quarter from -40 to 95 C, against 40% with the gates at vdd. Long pfet sources at the pair's drains take most of the tail current, so the loads, the sense output and the first stage carry only 1.7 uA and the chain's offset current stays small. A 5-bit binary trim array in parallel with the last stage sets k3, and the map is centred on the codes that the corners need. A current copier cancels the chain's offset during every trial, and a 5-bit sign-and-magnitude current DAC (tokap_odac), set by a search of its own after the last trial, keeps it cancelled once calibration is done.

A Python model of the multiplier and its calibration, whose parameters come from block simulations at each corner, gives the trimmed yield over 1,000 parts, and the calibration logic goes through the kit's stock OpenROAD flow. The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide for integrating Tokap.

The core with its base capacitor is drawn by layout/tokap_cmul.tcl from the kit's device generators in Magic, and every bench simulates its extracted netlist.

## Block diagram

```
            cp (charge-pump pin)
             |
        [iso switch]                                        tokap_lf
             |
   vctrl ----+---- C2 40p ---- vss
             |
             R 4k
             |
   t --------+----------------+-----------------+----------------------+
   |         |                |                 |                      |
 [reset]  tokap_ramp     tokap_comp inp     vok: tokap_az output   C 15p (to a), Cc 10p
 to vrst  30 uA, steered inn = vthr         switch and copier at vx     |
          into t or dump     | q                 |                 tokap_cmul: pair, Msd,
                             |             vx <-- tokap_trim        vo (joined to a),
                             |             vx <-- tokap_odac        3 mirror stages to vx
                             |             vx --> tokap_ocomp inp, inn = vthr, qx
                             v                   v
                        tokap_cal (SAR and offset search, Icarus) ---> trim[4:0] ofs[5:0] ...
                        clk (gated by the kit's dlclkp) en rst_n
                                 ^ nbias pbias ncas pcas vcm vhold rbias
                                 tokap_bias <- iref
```

| Cell | Function |
|---|---|
| tokap_cmul | multiplier core: pair with triode Msd, bias sources at its drains, sense output vo, three mirror stages to vx, base capacitor, Cc with its series resistor at t, hold switch for a; drawn |
| tokap_trim | 5-bit slices of the last stage, n and p together, switched at their cascode gates; written by tokap_trim.py |
| tokap_az | switch from vx to vok and the current copier that cancels the chain's offset during each trial |
| tokap_odac | sign-and-magnitude current DAC at vx that keeps the offset cancelled once done; written by tokap_odac.py |
| tokap_ocomp | StrongARM comparator that judges vx against vthr for the offset search, with a clear switch on vx |
| tokap_bias | cascode bias from iref, pcas from a copy of the core's class-A current, vcm from a replica of the pair, a follower for vhold, the ramp's reference, power-down |
| tokap_ramp | 30 uA pfet source from a three-device copy of the reference, steered into t during the ramp, off once done |
| tokap_comp | StrongARM comparator with sampled inputs and an SR latch, no static current with its clock low |
| tokap_lf | R, C2, the isolation switch from cp and the reset switch to vrst |
| tokap_cal | calibration logic, rtl/tokap_cal.sv |
| tokap_top | wiring only, with the kit's clock-gate cell and buffers between the logic and the blocks |

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vddc | supply | calibration blocks and kit cells; joins vdd in the chip, kept apart so that their idle current can be measured |
| iref | in | reference current, 10 uA into the pin, from an accurate reference, since Ceq after calibration follows it |
| clk | in | 10 MHz clock |
| rst_n | in | logic reset, active low |
| en | in | high calibrates once and holds the code; low powers down and isolates the filter |
| vrst | in | reset level of t, 0.60 V, from a low-impedance reference (see the datasheet's Integration section) |
| vthr | in | comparator threshold, 0.937 V at every corner |
| cp | inout | charge-pump pin, joined to vctrl once done |
| vctrl | inout | filter node, to the VCO |
| done | out | calibration finished |
| trim[4:0] | out | the code, for readback |

## Calibration

With the filter isolated from cp, every trial resets t to vrst, holds a at vhold while t slews, lets the copier in tokap_az take up the chain's offset with vx opened from vok, and then ramps t with 30 uA for 52 cycles. The ramp is steered away two cycles before the strobe, so the resistive drops across R and the multiplier's series resistance have vanished when the comparator judges t against vthr. If t ends above vthr the capacitance is still too small and the bit is kept. The threshold is vthr = vrst + Iramp T / Ctot - 1/2 LSB = 0.937 V, which centres the quantisation error on 420 pF.

| Step of a trial | Cycles | t | a | ramp | copier |
|---|---|---|---|---|---|
| Hold | 3 | held at vrst | held at vhold | dump | vx joined |
| Settle | 5 | held | free | dump | vx joined |
| Auto-zero | 8 | held | free | dump | vx open, tracking |
| Reconnect | 1 | held | free | dump | holds, vx joined |
| Ramp | 52 | free | free | into t | holds |
| Stop | 2 | free | free | dump | holds |
| Strobe | 1 | judged | free | dump | holds |

The clock edge that ends the fifth strobe loads the code kept, which is the code found moved by one code where the C2 table says so (see the page "Correction of C2 from the code found"), so the table adds no cycle. The copier is then switched off and vx stays open from t while the offset search sets tokap_odac. Each of its six decisions takes three cycles: vx is cleared to vthr, the remaining offset moves it for one cycle, and tokap_ocomp judges it against vthr. The first decision sets the sign and the other five the magnitude, with half a step of current against the correction while the magnitude is judged, so that the code found is the nearest one. The ramp stays on, steered to its dump, until done, because switching its bias off disturbs vcm.

The search takes 2 synchroniser cycles, 8 start cycles, five trials of 72 cycles and 18 search cycles, 38.9 us from en. en is a level: en low clears the logic asynchronously and its release is synchronised, so any pulse restarts the search. Once done, the ramp, the copier and both comparators are idle, tokap_odac keeps its code, cp is joined to vctrl, and the logic's clock is stopped by the kit's clock-gate cell.

## Layout

layout/tokap_cmul.tcl reads circuits/tokap_cmul.spice and draws every device with the kit's generators, one finger a cell. Fingers of mirror devices that share a gate are interleaved between two dummies, and the input pair is laid out in a common-centroid order. Each finger brings its source, drain, gate and body up on metal3 into a channel of metal2 tracks above its row, and a net that spans rows joins its tracks on metal4. The groups are ordered so that the nets whose load costs the scaled loop most phase margin (d1 above all) stay short. The MIM units sit in a line above the top channel. `make layout` writes build/layout/tokap_cmul.gds, and signoff/tokap_cmul.toml checks it alone: DRC in Magic and in the kit's KLayout deck, LVS, extraction, and the current gain of the mirror chain on the extracted core. doc/tokap_cmul_layout.png is drawn from the GDS by `make layout-plot` (layout/plot_layout.py).

![tokap_cmul layout](doc/tokap_cmul_layout.png)

## Model

model/ holds the model in two parts. model/core.py gives the multiplied capacitor's admittance, Y(f) = jwC (1 + K(f)) / (1 + jwC/gmo) + jw c_t + g_out, with K(f) = k / (1 + jf/fp), and from it the series and parallel resistance, the filter's zero and pole with R and C2, and the density at vctrl of the current noise at vx. Its trim map is the design equation, k linear in the code between the two ends. model/calibration.py runs the five trials of the search on that map with the error terms of the error budget (ramp mismatch, comparator offset, the copier's residual and frozen noise, the noise integrated during the ramp, the output conductance, capacitor and factor mismatch) over 1,000 seeded parts, and rounds each part's offset to the nearest code of tokap_odac for the offset left once done.

The model bench (`benches/model.py`, a command bench) simulates the blocks at each corner with decks in benches/model/: the core with its trim array at codes 0 and 31 (C, the capacitance at t, k at 10 kHz and its phase at 1 MHz, gmo, the output conductance), tokap_az's output switch, tokap_lf, the ramp current, the comparator's offset, tokap_odac's steps and the current noise at vx. It runs the aznoise bench's own deck for the frozen noise in the auto-zero state, the worst of codes 0, 16 and 31, and writes all these to model_params.json in its run folder. It then runs the impedance bench's own deck and compares the model's Ceq at 10 kHz with that fixture on transistors at codes 0, 16 and 31, with t at 0.8 V (model_agreement). The sigmas of the draws are in model/mismatch.toml, each with the mismatch run that gave it. The model keeps the code that tokap_cal makes of the code found, moved by one code where its C2 table undoes C2's share of the MIM corner, and prints the same figures without the table under names ending in _without_table_, over the same parts. rtl/tokap_cal_table.py derives that table from the three corners' parameters and writes it into the logic and its testbench. The bench also prints each line of the error budget in Ceq terms from the same parameters and equations (term_ and budget_ figures, judged by no row), and the page "Error budget of the trimmed capacitance" sets them against the budget.

## Calibrate bench

The calibrate bench (`benches/calibrate.py`, a command bench) judges the whole circuit as a part would calibrate: the supply ramps, en rises, the logic in d_cosim searches through the kit's buffers and clock-gate cell, and Ceq is then measured at 10 kHz on the same sample with the code kept. It prints the code found and the code kept, the offset code, the calibration time, the idle currents, the copier's residual, a's release and the error of Ceq.

ngspice's devices are silent in a transient, so the noise that the copier freezes at the end of each auto-zero would be missing from the calibrated figure. The bench therefore carries it as an estimate, and ceq_calibrated includes it in every sample and at every corner. Each run first takes sigma_f, the rms current frozen in the auto-zero state, by .noise at the copier's gate times the copier's gm at codes 0, 16 and 31 (the aznoise bench's own deck, benches/aznoise.sp, which holds the whole circuit with the same instances in the same order as the transient, so that the run's seed gives every device the same mismatch draw, and the frozen_noise row and the estimate measure the same sample), and keeps the largest as frozen_noise_na. The .noise step runs on ngspice's own solver, since KLU breaks .noise. The transient (benches/calibrate.sp, on KLU) then injects one gaussian draw of sigma_f a trial at vx, outside every cell. The draws come from the run's seed, each is held from before the copier's sample to the strobe, and the current flows only once t is free, since in the reconnect cycle it would flow into vrst. The bench prints each trial's current (frozen_draw_na) and the number of decisions that the draws moved (noise_moved_decisions). A noiseless figure of the same sample would take a second transient, so none is printed; where no decision moved, the code is the one that the noiseless run finds.

Through the 260 cycles of the trials in which no output of the logic moves, the logic takes a digital clock instead of the gate cell's output, which saves the time points that every analog clock edge costs. The analog clock drives the gate cell at the start, around each copier sample and each strobe, and from the last strobe through the idle window. A run fails if any step of the search took other than its count of cycles, or if the logic ran more than 50 ns ahead of the analog solver, which can give it a second edge. The design note "Run time of the calibrate bench" gives the arrangement and its figures against the analog clock throughout.

## Logic and flow

rtl/tokap_cal.sv is checked by its self-checking testbench rtl/tokap_cal_tb.sv (`benches/logic.py`), which follows every step of every trial and of the offset search cycle by cycle for target codes and offsets across both ends of their ranges, en released before rst_n, en pulses and glitches shorter than a cycle, rst_n pulsed after done and en falling in each step, and by a reset test that fails on any unknown output. `flow/run.py` takes the logic through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc), with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners, a 10 MHz clock and a 5% derate, and times each corner alone on the routed design with its extracted parasitics.

## Results

All figures below are from `signoff run signoff/tokap.toml` on a clean clone of revision 51314c9, with tokap_cmul extracted from its layout and every other block on its schematic (signoff's own table calls such runs "on the schematic", because not every block is drawn). The model rows come from the model bench in the same run, and the logic's rows from its RTL and the stock flow. Where a row covers several corners, codes or mismatch samples, the worst value is given; mismatch rows use 10 samples at each of tt, ss_cold and ff_hot. The rows with "crossings" in their names judge the stability and impedance benches at every crossing of the three corners with -40 and 95 C and 1.71 and 1.89 V.

The calibrated figures include the frozen-noise estimate that the calibrate bench draws in every trial (see "Calibrate bench" above), and the logic applies its C2 table. The column "Without the estimate" keeps the figures of the clean-clone run of 6049452, whose calibrate bench had no frozen-noise draws and whose logic had no C2 table, and whose core still had the Msd gates at vdd and pcas from a fixed current.

| Row | Limit | Result (51314c9) | Without the estimate (6049452) | Status |
|---|---|---|---|---|
| Ceq error after calibration, typical (function_typical) | 4% | 0.67% (code 11, 422.8 pF) | 0.48% (code 11) | met |
| Ceq error after calibration, every corner (function_corners) | 4% | 1.01% at ff_hot (code 21 found, 20 kept) | 0.96% at ss_cold (code 4) | met |
| Ceq error with mismatch (ceq_calibrated) | 4% | 2.10% (tt sample 2); -1.61% to +2.10% over the 30 samples | 2.48% (ss_cold sample 3); -2.48% to +2.41% | met |
| Ceq error with mismatch, stretch | 2% | 1 of 30 samples outside (2.10%) | 3 of 30 outside | printed |
| Calibration time (calibration_time) | 40 us | 38.90 us | 38.90 us | met |
| Quiescent current (quiescent_current) | 250 uA | 163.7 uA at tt | 158.9 uA | met |
| Idle current of the calibration blocks (calibration_idle_current) | 1 uA | 0.24 uA at ff_hot | 0.26 uA | met |
| Noise density at 1 MHz (noise_1mhz) | 80 nV/rtHz | 31.2 to 59.3, codes 0, 16 and 31 | | met; the 50 nV/rtHz stretch is missed at ff_hot |
| Integrated noise, 100 kHz to 10 MHz (noise_integrated) | 300 uV | 69.4 to 117.2 uV | | met |
| Parallel resistance at 100 Hz (parallel_resistance) | 1.5 MOhm min | 1.96 MOhm at ss_cold, code 31, t = 1.1 V | | met |
| Parallel resistance at every crossing (parallel_resistance_crossings) | 1.5 MOhm min | 1.74 MOhm at ff, -40 C, 1.71 V, code 31, t = 1.1 V | | met |
| Series resistance at 1 MHz (series_resistance) | 1 kOhm | 928.9 Ohm at ff_hot, code 0 | | met |
| Series resistance at every crossing (series_resistance_crossings) | 1 kOhm | 946.9 Ohm at ff, 95 C, 1.71 V, code 0 | | met |
| Phase margin, scaled output (phase_margin) | 50 deg min | 55.5 deg at ff_hot, code 31 | | met |
| Phase margin at every crossing (phase_margin_crossings) | 50 deg min | 55.5 deg at ff, 95 C, 1.89 V (ff_hot itself), code 31; 57.6 deg at ff, -40 C, 1.89 V | | met |
| Phase margin, sense output (phase_margin_follower) | 50 deg min | 97.9 deg | | met |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | met |
| Model against transistors, Ceq at 10 kHz at codes 0, 16 and 31 (model_agreement) | 3% | 0.41% at ff_hot, code 16 | | met |
| Trimmed yield over 1,000 draws, model (model_trimmed_yield) | 99% | 100% at every corner | 98.9% at ss_cold | met (stretch) |
| Routing and DRC violations of the logic (flow_violations) | 0 | 0 | | met |
| Setup slack, slow and fast (flow_setup_slow, flow_setup_fast) | 0 ns min | 46.15 ns and 48.79 ns | 48.50 ns and 49.46 ns | met |
| Hold slack, slow and fast (flow_hold_slow, flow_hold_fast) | 0 ns min | 0.631 ns and 0.160 ns | 0.630 ns and 0.159 ns | met |

The project's own rows hold the block budgets of the architecture:

| Row | Limit | Result | Status |
|---|---|---|---|
| calibration_time_margin | 39 us | 38.90 us | met |
| offset_after_done, the DC current into t once done | 0.5 uA | 0.81 uA (2 of 30 samples outside, both at ff_hot) | missed |
| copier_residual (tt) | 60 nA | 23.6 nA | met |
| copier_residual_corners | 60 nA | 5.6 nA at ss_cold, 86.2 nA at ff_hot | missed |
| chain_offset_code0 and 16 (sigma) | 2 uA | 0.91 and 1.12 uA at tt, 0.69 and 0.85 uA at ff_hot, 1.31 and 1.60 uA at ss_cold | met |
| chain_offset_code31 (sigma) | 2 uA | 1.43 uA at tt, 1.09 uA at ff_hot, 2.03 uA at ss_cold | missed |
| chain_offset_systematic | ±1 uA | 0.50 uA at ss_cold | met |
| follower_offset (sigma) | 4 mV | 2.11 mV | met |
| factor_spread (sigma/mean) | 2% | 1.82% | met |
| copier_phase_margin | 50 deg min | 88.2 deg | met |
| frozen_noise, .noise estimate | 60 nA | 111.0 to 184.7 nA | missed |
| copier_drain_level, vx while the copier tracks | 0.6 to 0.94 V | 0.74 to 0.79 V | met |
| ramp_corner_error | 0.3% | 0.08% | met |
| ramp_mismatch (sigma) | 0.2% | 0.090% | met |
| comp_offset (sigma) | 0.45 mV | 0.368 mV | met |
| comp_decision, comp_resolves | 50 ns, 1 | 22.0 ns, 1 | met |

The chain offset rows over 10 samples draw low in this run: 30 samples at ss_cold with the same circuit read 2.49, 3.15 and 3.88 uA at codes 0, 16 and 31 (`signoff sim signoff/tokap.toml offset --corner ss_cold --samples 30` on 51314c9), so the rows at codes 0 and 16 are met by the draw rather than by a margin.

Each calibrate run took its sigma_f from its own .noise step, 167.2 to 197.8 nA over the 33 runs, and its draws moved 0 to 2 of the five decisions of a sample (14 decisions over the 33 runs). The search found codes 11, 3 and 21 at tt, ss_cold and ff_hot and kept 11, 4 and 20, and in the samples it found 0 to 4 at ss_cold and 17 to 22 at ff_hot. No run showed a time reversal of the logic, and every step took its count of cycles.

signoff/tokap_cmul.toml passes DRC in Magic and in the kit's KLayout deck, LVS and extraction, and its row core_gain (the mirror chain's current gain from vo to vx with the trim absent, 20.56 to 20.66 against 19.8 to 21.8). The drawn core measures 537.8 x 140.3 um. The spread before trim, at the middle code, ran from -5.7% to +22.8% over the corners and samples. The calibrate bench also prints the offset code, the class-A margin of the last stage (37.2% of its bias at ff_hot, 29.1% in the worst sample), the residual offset after auto-zero, a's release current at the copier's sample (largest at the first trial: -27 nA at tt, +33 nA at ff_hot and -1.41 uA at ss_cold, against the 30 nA that the architecture budgets), vcm's droop (0 to 6.3 mV) and t just before and after the ramp stops (0.955 V and 0.940 V at tt, with that run's draws). The model bench prints the model's trimmed error at the 99.73rd percentile with the C2 table (3.08% at tt, 2.84% at ss_cold, 2.68% at ff_hot, frozen noise included; 4.48% at ss_cold without the table), the offset left once done (0.19 to 1.06 uA at the 99.73rd percentile, 99.5% of parts within 0.5 uA at ss_cold) and each line of the error budget in Ceq terms; the datasheet gives them with their sources. The model's mismatch sigmas are those of the runs that model/mismatch.toml names, which predate 51314c9. The page "Error budget of the trimmed capacitance" in doc/ sets each line of the error budget against its figure, from the model runs and the sign-off that it names, and the page "Block benches at the crossings" gives the block benches at every crossing of the specification's ranges, where every row that applies is met.

Every row that is missed or not built stands in signoff/pending with its reason. `bash .ci/run` on a clean clone of 90079f1 passed in 37 minutes on 8 cores and took 244 CPU minutes, which .ci/run prints at its end. That is over the 150 CPU minutes that CI on a 2-core machine allows, and it stands on the pending list as ci_time. The same calibrate run at tt takes about 2.7 times the CPU time on this machine that it took when the clean-clone run of da386d3 measured 99 CPU minutes, and the changes of 51314c9 and the crossing rows add about 20 CPU minutes. The design note "Run time of the calibrate bench" gives how the calibrate runs were made cheaper so far.

## Commands

You need the `signoff` command (the project's sign-off tool, installed on the design machines; `signoff help`), ngspice 45 with d_cosim, Icarus Verilog with libvvp, Magic with the sky130A tech files, the stock OpenROAD flow with OpenROAD and Yosys under $FLOW_HOME, GNU make and Python 3 with numpy, scipy and pytest (matplotlib for the datasheet's plots). The kit is sky130A under $PDK_ROOT.

Run the main job, the whole circuit calibrating from power-up at the typical corner with the extracted core, which prints the code found and the code kept, Ceq at 10 kHz, the error with the frozen-noise estimate and the calibration time (about 2 CPU minutes):

    make typical

Run the tests, which build the logic, the generated netlists and the layout, run the pytest tests and then `signoff run` on every configuration in signoff/, and print the pending list:

    make test

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row of the specification that is not met or not built yet, with its reason.

Outside CI, `make crossings` runs each block's shortest bench at every crossing of the specification's ranges (84 simulations, about 25 minutes two at a time) and rewrites the crossings page in doc/, `make flow` runs the stock flow on the logic alone into build/flow, and `make datasheet` redraws the datasheet's plots and the layout plot from the runs that `make test` leaves in build/signoff/tokap/spec (another run folder with `make datasheet RUNS=...`).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, SPICE; tokap_trim.spice and tokap_odac.spice are written by their .py scripts |
| layout/ | the Magic script that draws tokap_cmul, and the plot script |
| rtl/ | tokap_cal.sv and its self-checking testbench |
| benches/ | ngspice decks, the calibrate bench, the model bench and its decks in benches/model/, the logic bench, the shared ngspice runner of the command benches, the impedance post script, the crossings script and the datasheet's plot script |
| model/ | the Python model (core.py, calibration.py), its parameter loader, the mismatch sigmas, and the impedance extraction |
| flow/ | config.mk, SDC and the script of the stock OpenROAD flow for tokap_cal |
| signoff/ | tokap.toml, the locked tokap.limits.toml, tokap_cmul.toml for the drawn core, and pending |
| tests/ | pytest tests, cases/, faults/ |
| doc/ | datasheet with its plots, design review table, error budget, crossings, design notes, the layout plot |
