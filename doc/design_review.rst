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
     - calibrate prints resid_offset_na at every corner. The mismatch rows and the planted fault that disables the copier are not built yet (pending).
   * - The strobe sees the multiplier's series resistance
     - With the ramp flowing at the strobe, t carries about 12.6 mV of I times Rs, and the search settles near +4.3%.
     - high
     - The ramp is steered to its dump two cycles before the strobe.
     - calibrate prints t_ramp_end_v, t_stopped_v and t_strobe_v; the drop at the stop is the resistive term that the strobe no longer sees.
   * - Holding a at vcm, and releasing a and t together
     - Resetting t pulls 5.1 pC from vcm, which dips about 150 mV; a joint release couples the pair's error into t.
     - high
     - a is held at its own level vhold, only during the 2 hold cycles, and released 14 cycles before t.
     - calibrate prints vcm_droop_mv and a_resid_mv (a against vcm at the copier's sample instant). The planted fault that releases a with t is not built yet (pending).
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
     - Not fixed yet. A static correction kept after done (for example a small current DAC set during calibration) is needed.
     - impedance prints idc_t_ua, the standing current at t in the done state. Listed on the pending list.
   * - The copier samples chain noise larger than its whole offset budget
     - With t held, the budgeted noise at vx freezes about 100 nA rms into the copier, 1.1% of Ceq at 3 sigma, and no transient shows it.
     - medium
     - Not fixed yet. The sampled noise needs a .noise estimate at vx in the auto-zero state, through the copier's bandwidth, and its place in the error budget and the model.
     - Listed on the pending list.
