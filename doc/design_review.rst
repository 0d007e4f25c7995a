Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan and the specification added four cases. Each finding that held is below with its failing case, severity, fix and the test or run that covers it. Severity is high where the finding breaks a row of the specification, and medium where it erodes a budget.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The chain's DC offset current at vok adds to the ramp
     - Mismatch of the last stage alone gives 1.8 to 2.5 uA at 3 sigma, a 6 to 8% capacitance error.
     - high
     - tokap_az: during each reset vx is opened from vok and a current copier takes up the offset, then holds it through the ramp.
     - calibrate prints resid_offset_na at every corner and sample (copier_residual, ceq_calibrated). The planted fault az_sample_phase, which samples in the wrong phase, leaves vx at 1.64 V in the auto-zero state and is caught by copier_drain_level on the aznoise bench.
   * - The strobe sees the multiplier's series resistance
     - With the ramp flowing at the strobe, t carries about 12.6 mV of I times Rs, and the search settles near +4.3%.
     - high
     - The ramp is steered to its dump two cycles before the strobe.
     - calibrate prints t_ramp_end_v, t_stopped_v and t_strobe_v; the drop at the stop is the resistive term that the strobe no longer sees.
   * - Holding a at vcm, and releasing a and t together
     - Resetting t pulls 5.1 pC from vcm, which dips about 150 mV; a joint release couples the pair's error into t.
     - high
     - a is held at its own level vhold, only during the 2 hold cycles, and released 14 cycles before t.
     - calibrate prints vcm_droop_mv, a_resid_mv and a_release_na at the copier's sample instant. The planted fault logic_hold_release, which releases a with t, is caught by the logic bench (logic_bench), whose step table expects hold low from the settle step on.
   * - Three poles at three times crossover give about 35 degrees
     - 3 atan(1/3) is 55 degrees of lag, so the margin misses 50 degrees at the rule's own limit.
     - high
     - The lag of every non-dominant node at crossover is budgeted at 40 degrees; Cc sits at t inside the core.
     - stability at every corner and at codes 0 and 31 (phase_margin, phase_margin_follower).
   * - gmo of 70 uS does not fit the current budget
     - At ff_hot the 150 uA core buys about 45 uS, and Rs reaches 790 to 980 Ohm.
     - high
     - The pair runs at 5 uA a side in weak inversion with Msd degeneration, and the chain resets its bias before stage 2, so the last stage carries its class-A current only.
     - impedance at every corner and at code 0 (series_resistance); calibrate (quiescent_current at tt).
   * - The trim range leaves no margin at ff_hot
     - The spread needs code 3.3 at one corner and 31.35 at ff_hot.
     - medium
     - k3 spans 0.78 to 1.22 of nominal with Cc and the wiring at t counted, centred on 420 pF at code 15.5.
     - calibrate prints code and ceq_untrim_pct at every corner.
   * - en acts on the bias at once but on the logic only at clock edges
     - A 60 ns en pulse during a ramp corrupts a trial and done still rises; an rst_n pulse after done clears done with no restart.
     - high
     - en is a level; en low clears the logic asynchronously, and its release is synchronised, so any pulse restarts the search.
     - logic (logic_bench): short en pulses, en high before rst_n, rst_n pulsed after done, en falling in every step.
   * - The logic is not at rest once done, and d_cosim cannot show it
     - A running clock draws about 5 uA against the 1 uA limit, and d_cosim draws nothing from vdd.
     - high
     - The clock is gated by the kit's clock-gate cell once done; the gate and the output buffers are kit transistors on their own supply pin.
     - calibrate (calibration_idle_current) at every corner.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The half-LSB term in vthr has the wrong sign
     - A bit is kept while t ends above vthr, so the search ends on the largest code below the threshold capacitance. Adding half an LSB moves that threshold to 417.1 pF and the quantisation error to -0.7 to -2.1%.
     - high
     - vthr = vrst + Iramp T / Ctot - 1/2 LSB = 0.937 V, with the LSB 4.2 mV at t. The model must use the same value once it is built.
     - calibrate and logic, which both judge against the threshold capacitance.
   * - A signed capacitance error passes the 4% rows however low the capacitance is
     - A search that ends at 370 pF prints -11.9%, which is below a lone maximum of 4.
     - high
     - calibrate.ceq_err_pct is the magnitude of the error; the signed value prints as ceq_err_signed_pct. The model's figure must be a magnitude too.
     - calibrate at every corner.
   * - The chain's DC offset current returns to the loop filter once calibration is done
     - With the copier off after done, the charge pump must supply the chain's offset for as long as the loop runs.
     - medium
     - tokap_odac, a sign-and-magnitude current DAC at vx, is set by a search with its own comparator after the last trial and keeps its code once done.
     - calibrate prints idc_done_ua and odac_code; the row offset_after_done holds the current into t once done to 0.5 uA at every corner with 10 samples.
   * - The copier samples chain noise larger than its whole offset budget
     - With t held, the budgeted noise at vx freezes about 100 nA rms into the copier, 1.1% of Ceq at 3 sigma, and no transient shows it.
     - medium
     - The aznoise testbench estimates it by .noise at the copier's gate in the auto-zero state, times the copier's gm. The copier's loop was narrowed to about 2.3 MHz. The current noise at vx is still above its budget, mostly from the vcm replica.
     - aznoise (frozen_noise, 60 nA, at every corner). Still missed and listed on the pending list.

Review of the first circuit and of the revised plan
---------------------------------------------------

The first circuit was measured in its sign-off run and in the calibrate waveforms at tt. Its figures, and the findings of a second review of the revised plan (numbered 9 to 13 there), are below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The copier ran out of range
     - 16 of 30 mismatch samples left more than 1 uA of residual offset (up to 14 uA), because the mirror units of 0.25 to 0.5 um2 gave 5 to 10 uA sigma of chain offset against the copier's 8 uA.
     - high
     - The mirror units run in strong inversion at 2 to 24 um2, the loads and stage 1 carry only 1.7 uA after a bias reset at the pair's drains, and the copier takes about 17 uA either way.
     - offset testbench (chain_offset_code0, 16 and 31, 10 samples a corner); calibrate (ceq_calibrated).
   * - The follower's offset moved a away from vcm
     - a sat up to 24 mV from vcm (17 mV sigma).
     - medium
     - Larger pair loads and sense-output devices.
     - offset testbench (follower_offset, 4 mV sigma).
   * - The untrimmed spread took most of the trim range
     - The spread ran from -19% to +28% over corners and samples, and the corners needed codes 5 and 28 (finding 13).
     - medium
     - The map is centred on the codes that the corners need, with the matching above cutting the samples' spread.
     - calibrate prints the code and ceq_untrim_pct at every corner and sample; offset testbench (factor_spread rows).
   * - The last stage left class A
     - Its margin fell to 27% in one ss_cold sample.
     - medium
     - The class-A margin is read from replica units on the labelled gates g3n and g3p, so that it survives the extracted core.
     - calibrate prints class_a_margin_pct.
   * - The chain's offset returned to the filter once done
     - 1.9 to 3.4 uA at ff_hot and -1.4 to -1.8 uA at ss_cold flowed into t with the copier off, before any mismatch.
     - high
     - tokap_odac and its offset search (see the second reading above).
     - calibrate (offset_after_done).
   * - Rs and Rp were measured at one level of t only
     - The PLL may park the filter anywhere from 0.5 to 1.1 V.
     - medium
     - The impedance testbench runs t at 0.5, 0.8 and 1.1 V at each of codes 0, 16 and 31.
     - impedance (parallel_resistance, series_resistance, all nine sweeps judged).
   * - The copier's drain sat at its own Vgs while it tracked
     - vx sat at 0.74 V during the auto-zero and worked at 0.6 to 0.95 V, which left -122 nA of residual at tt.
     - medium
     - An lvt copier holds vx near 0.78 V while it tracks, the middle of the ramp.
     - calibrate prints resid_offset_na; the row copier_residual holds it to 60 nA at tt.
   * - The copier froze more noise than its whole budget
     - 460 to 490 nA rms (finding 11).
     - high
     - The copier's loop is about 2.3 MHz wide on an 8 pF hold. The current noise at vx is still 70 to 120 pA/rtHz, mostly from the vcm replica.
     - aznoise (frozen_noise); still missed.
   * - The calibrate testbench spent two thirds of its time after done
     - 98,657 of 119,570 time points fell after done, because the clock source kept its edges.
     - medium
     - The clock source stops after its last pulse, and the transient runs with KLU. The clock now runs only from 1.4 us to the end of the idle window, tokap_odac's unit devices are one instance a bit, and the planted faults that ran the whole circuit are aimed at shorter benches.
     - Clean-clone CI runs of the same simulations took 31.8 minutes (237fdaa) and 29.2 minutes (ab3e8d5) on 8 cores against the 30-minute aim, and a calibrate run 3.6 to 8.6 CPU minutes (ci_time on the pending list, design note "Run time of the calibrate bench").
   * - 9: the copier stores a's release transient as offset
     - A 12 mV release step at ff_hot copies 17.8 uA to vx and leaves 73 nA after 15 cycles.
     - high
     - Settle and auto-zero are sized on the current at vx.
     - calibrate prints a_release_na at every corner and sample.
   * - 10: the offset search does not fit in the settle steps
     - A decision 0.1 to 0.3 us after a's release sees about 8.7 uA of release current, and a search after the trials at the old step lengths overruns 40 us.
     - high
     - One search after the last strobe, three cycles a decision, with trials of 72 cycles. tcal_us is timed at done, which rises after the search.
     - calibrate (calibration_time); logic (logic_bench) covers the search steps.
   * - 11: the copier cannot meet its frozen-noise and residual lines together
     - A one-pole copier freezes i_n/(2 sqrt(tau)); at 60 pA/rtHz and 0.11 us that is 90 nA.
     - high
     - The frozen noise is held by a row of the project's own.
     - aznoise (frozen_noise).
   * - 12: the ramp line left no room for its corner error
     - A 0.25% sigma used the whole line, and the first circuit's ramp read 2.4% low at ss_cold.
     - high
     - The ramp copies a three-device reference stack in strong inversion and mirrors it through 2048 um2 units, each on its own degeneration resistor.
     - ramp (ramp_corner_error at every corner, ramp_mismatch with 10 samples a corner).
   * - 13: the trim map is centred on 420 pF although the spread is a ratio
     - MIM -12% and k -4% need code 29.9 of 31.
     - medium
     - The map is centred on the corner codes.
     - calibrate prints the code at every corner and sample.
   * - The drawn core lost its phase margin
     - With the extracted core the scaled loop kept 35 deg at ff_hot and code 31, where the schematic with estimated wire loads had 54 deg. The pair's drain d1 and the stage-3 gate g3p carried 60 to 200 fF of wiring against 10 to 20 fF estimated.
     - high
     - The layout groups each cascode and bias source with the branch that it serves and orders the groups on the spans of the most costly nets. The stage-3 p units and the pair were made smaller at the same W/L, and the hold switch uses lvt devices.
     - stability and impedance on the extracted core at every corner (phase_margin, series_resistance); the design note on the phase margin of the core.

Review of the third revision
----------------------------

Once the core was drawn and every row measured with it, a reviewer with no part in the revision read the plan again and worked cases by hand. The findings below are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14: the sign-off does not fit 150 CPU minutes, and a .noise step breaks under KLU
     - The 33 calibrate runs took about 193 CPU minutes with the clock's pulse count and KLU already in, and a .noise step for the frozen noise would force the whole transient off KLU.
     - high
     - The calibrate bench is a command bench of two decks: the .noise step on ngspice's own solver, then the transient on KLU. The logic takes a digital clock through the 260 quiet cycles of the trials, and the analog clock drives the kit's gate cell at the start, around each copier sample and strobe, and from the last strobe through the idle window. The bench checks every step's length in cycles and fails a run whose logic ran more than 50 ns ahead of the analog solver.
     - .ci/run prints the CPU time of the sign-off: 99 and 104 CPU minutes, 14 minutes on 8 cores, for the clean-clone runs of da386d3 and d90edac, against 204 CPU minutes for that of 6049452. The design note "Run time of the calibrate bench" gives the time points per segment before and after and the figures at tt against the tolerances.
   * - 15: the frozen-noise line of 60 nA is out of reach within 40 us, and the C2 error is left in every part
     - The pair alone freezes 62 nA, and 60 nA in all needs a copier loop that cannot settle a trial's offset in 8 cycles. Without the frozen noise the calibrated figure hides 1.2 to 2.1% of Ceq at 3 sigma.
     - high
     - Every calibrate run takes sigma_f from .noise in its own auto-zero state and injects one seeded draw a trial at vx, so ceq_calibrated carries the estimate. tokap_cal moves the code found by one code from a fixed C2 table, derived by the model from the trim maps at the three corners, before the offset search. Filters on nbias and vcm with a bypass at start lowered the frozen noise to 129 to 141 nA but left a's release at the first sample far beyond 30 nA, so they were reverted (design note "Noise frozen by the copier"). The frozen_noise row stays at 60 nA, missed and listed.
     - calibrate (ceq_calibrated with the estimate in every sample, frozen_noise_na, code_found and code); the logic bench checks the code kept for all 32 codes found; the model bench prints its figures with and without the table (design note "Correction of C2 from the code found"); aznoise (frozen_noise).
   * - 17: the error budget adds fractions of Ctot as if they were fractions of Ceq
     - The search trims Ctot, about 460 pF, so an error of the ramp's judgement moves Ceq by 1.095 times as much, and the lines add to 3.84% rather than 3.6%.
     - medium
     - Every line of the budget is stated in Ceq terms.
     - The model bench prints each line in Ceq terms (term_ and budget_ figures) from the equations of its draws, and the page "Error budget of the trimmed capacitance" sets them against the budget.

Crossings of supply and temperature
-----------------------------------

The rows of the core judged at every crossing of the three corners with both ends of supply and temperature found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - gmo followed supply and temperature
     - 44.2 deg at ff, -40 C, 1.89 V, code 31; 1041 Ohm at ss, 95 C, 1.71 V, code 0.
     - high
     - Msd gates from an lvt replica diode on the pair's midpoint.
     - phase_margin_crossings, series_resistance_crossings.
   * - pcas left the output p units at their Vdsat when cold
     - 1.25 MOhm at ff, -40 C, 1.71 V, code 31, t = 1.1 V.
     - high
     - The pcas diode takes a copy of the core's class-A current.
     - parallel_resistance_crossings.
