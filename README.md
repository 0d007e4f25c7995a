# Tokap

Tokap is a self-calibrating multiplied capacitor for the type-II loop filter of a SKY130 clock-synthesis PLL. It presents 420 pF from a 15 pF cap_mim_m3_1 base capacitor through a current-mode multiplier with exponential current scaling (factor 1 + k1 k2 k3 = 28), and a successive-approximation search trims it at power-up. The filter around it is the usual one: the multiplied capacitor C1 in series with a 4 kOhm res_high_po, both shunted by a 40 pF MIM C2, with the zero at 95 kHz and the pole at 1.09 MHz. You use it where a plain 420 pF MIM array would take most of a lane's analog area.

The multiplier senses the current of the base capacitor with a degenerated nfet_01v8 pair in unity-gain feedback (the sense output vo, joined to the capacitor's lower plate a) and copies it 27 times through three cascaded, cascoded mirror stages of ratio 3 into the filter node t. The chain resets its bias before stage 2, so the last stage carries only its class-A current. A 5-bit binary trim array in parallel with the last stage sets k3 from 0.78 to 1.22 of nominal, so Ceq runs from about 333 pF at code 0 to 512 pF at code 31 with 420 pF at code 15.5.

## Block diagram

```
            cp (charge-pump pin)
             |
        [iso switch]                                     tokap_lf
             |
   vctrl ----+---- C2 40p ---- vss
             |
             R 4k
             |
   t --------+------------------+------------------+---------------------+
   |         |                  |                  |                     |
 [reset]  tokap_ramp       tokap_comp inp     vok: tokap_az output   C 15p (to a), Cc 10p
 to vrst  30 uA, steered   inn = vthr          switch and offset         |
          into t or dump       | q              copier at vx         tokap_cmul: pair, Msd,
                               |                   |                  vo (joined to a),
                               v                   vx <-- tokap_trim  3 mirror stages to vx
                          tokap_cal (SAR, Icarus) ---> trim[4:0] cal hold rst az steer strobe iso done
                          clk (gated by the kit's dlclkp) en rst_n
                                   ^ nbias pbias ncas pcas vcm vhold rbias
                                   tokap_bias <- iref
```

| Cell | Function |
|---|---|
| tokap_cmul | multiplier core: pair with triode Msd, sense output vo, three mirror stages to vx, base capacitor, Cc at t, hold switch for a |
| tokap_trim | 5-bit slices of the last stage, n and p together, switched at their cascode gates |
| tokap_az | switch from vx to vok and the current copier that cancels the chain's offset during each reset |
| tokap_bias | cascode bias from iref, vcm and vhold replicas of the pair, the ramp's reference, power-down |
| tokap_ramp | cascoded 30 uA pfet source, steered into t during the ramp, off once done |
| tokap_comp | StrongARM comparator with SR latch, no static current with its clock low |
| tokap_lf | R, C2, the isolation switch from cp and the reset switch to vrst |
| tokap_cal | calibration logic, rtl/tokap_cal.sv |
| tokap_top | wiring only, with the kit's clock-gate cell and buffers between the logic and the blocks |

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vddc | supply | calibration blocks and kit cells; joins vdd in the chip, kept apart so that their idle current can be measured |
| iref | in | reference current, 10 uA into the pin |
| clk | in | 10 MHz clock |
| rst_n | in | logic reset, active low |
| en | in | high calibrates once and holds the code; low powers down and isolates the filter |
| vrst | in | reset level of t, 0.60 V |
| vthr | in | comparator threshold, 0.937 V at every corner |
| cp | inout | charge-pump pin, joined to vctrl once done |
| vctrl | inout | filter node, to the VCO |
| done | out | calibration finished |
| trim[4:0] | out | the code, for readback |

## Calibration

With the filter isolated from cp, every trial resets t to vrst, holds a at vhold while t slews, lets the copier in tokap_az take up the chain's offset with vx opened from vok, and then ramps t with 30 uA for 52 cycles. The ramp is steered away two cycles before the strobe, so the resistive drops across R and the multiplier's series resistance have vanished when the comparator judges t against vthr. If t ends above vthr the capacitance is still too small and the bit is kept. The threshold is vthr = vrst + Iramp T / Ctot - 1/2 LSB = 0.937 V, which centres the quantisation error on 420 pF.

| Step of a trial | Cycles | t | a | ramp | copier |
|---|---|---|---|---|---|
| Hold | 5 | held at vrst | held at vhold | dump | vx joined |
| Settle | 7 | held | free | dump | vx joined |
| Auto-zero | 8 | held | free | dump | vx open, tracking |
| Reconnect | 1 | held | free | dump | holds, vx joined |
| Ramp | 52 | free | free | into t | holds |
| Stop | 2 | free | free | dump | holds |
| Strobe | 1 | judged | free | dump | holds |

The search takes 2 synchroniser cycles, 8 start cycles and five trials of 76 cycles, 39.1 us from en. en is a level: en low clears the logic asynchronously and its release is synchronised, so any pulse restarts the search. Once done, the ramp, the copier and the comparator are idle, cp is joined to vctrl, and the logic's clock is stopped by the kit's clock-gate cell.

## Results

All figures below are from `signoff run signoff/tokap.toml` on this revision, on the schematic (nothing is drawn or extracted yet, and the model is not built). Where a row covers several corners, codes or mismatch samples, the worst value is given.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Ceq error after calibration, typical (function_typical) | 4% | 1.17% (code 14, 415.1 pF) | tt | met |
| Ceq error after calibration, every corner (function_corners) | 4% | 4.76% | ss_cold; tt 1.17%, ff_hot 2.10% | missed at ss_cold |
| Ceq error with mismatch (ceq_calibrated) | 4% | 53% | 10 samples at each corner, 17 of 30 outside | missed |
| Calibration time (calibration_time) | 40 us | 39.1 us | all | met |
| Quiescent current (quiescent_current) | 250 uA | 177 uA | tt | met |
| Idle current of the calibration blocks (calibration_idle_current) | 1 uA | 0.197 uA | worst at ff_hot | met |
| Noise density at 1 MHz (noise_1mhz) | 80 nV/rtHz | 67.5 to 91.0 | worst at ff_hot | missed at ff_hot |
| Integrated noise, 100 kHz to 10 MHz (noise_integrated) | 300 uV | 260.6 to 307.9 | worst at ff_hot | missed at ff_hot |
| Parallel resistance at 100 Hz (parallel_resistance) | 1.5 MOhm min | 1.64 MOhm or more | all, codes 0, 16, 31 | met |
| Series resistance at 1 MHz (series_resistance) | 1 kOhm | 931 Ohm or less | all, codes 0, 16, 31 | met |
| Phase margin, scaled output (phase_margin) | 50 deg min | 59.2 deg | worst at ff_hot, codes 0 and 31 | met |
| Phase margin, sense output (phase_margin_follower) | 50 deg min | 98.4 deg | worst at tt | met |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | RTL | met |
| Model agreement, flow rows | | not built yet | | pending |

The spread before trim, at the middle code, ran from -19% to +28% over the corners and mismatch samples (stretch row ceq_untrimmed); at tt without mismatch it was +1.0%. Every row that is missed or not built stands in signoff/pending with its reason. The calibrate bench also prints the code, the class-A margin of the last stage (68.8% of its bias at tt), the residual offset after auto-zero (-122 nA at tt), vcm's droop (9 mV), a against vcm at the copier's sample instant (-1.4 mV) and t just before and after the ramp stops (0.954 V and 0.936 V at tt).

## Commands

You need the `signoff` command (the project's sign-off tool, installed on the design machines; `signoff help`), ngspice 45 with d_cosim, Icarus Verilog with libvvp, GNU make and Python 3 with numpy, scipy and pytest. The kit is sky130A under $PDK_ROOT.

Run the main job, the whole circuit calibrating from power-up at the typical corner, which prints the code found, Ceq at 10 kHz, the error and the calibration time (about 7 minutes):

    make typical

Run the tests, which build the logic and the generated netlist, run the pytest tests and then `signoff run` on every configuration in signoff/, and print the pending list:

    make test

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row of the specification that is not met or not built yet, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, SPICE; tokap_trim.spice is written by tokap_trim.py |
| rtl/ | tokap_cal.sv and its self-checking testbench |
| benches/ | ngspice decks, the logic bench and the impedance post script |
| model/ | the impedance extraction |
| signoff/ | tokap.toml, the locked tokap.limits.toml and pending |
| tests/ | pytest tests, cases/, faults/ |
| doc/ | design review table and design notes |
