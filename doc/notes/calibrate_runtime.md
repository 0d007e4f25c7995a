# Run time of the calibrate bench

The calibrate bench runs the whole circuit from the supply ramp to done and then measures Ceq, 33 times in a sign-off (three corners, ten samples each, and the nominal ones). With the extracted core, tokap_odac and the second comparator in the circuit, one run took 4.5 to 11.7 minutes on one thread in the clean-clone sign-off of revision 764feb4 (eight runs at once, 14,926 CPU seconds for the 33 runs). Together with the two planted faults that run it, it set most of the 46 minutes of CI on 8 cores, against the aim of 30 minutes and of 3 CPU minutes a run.

## Cause

The first 50 us of the tt run (`ngspice -b` on the deck of that sign-off, one thread, `rusage all`) took 375 s. It accepted 22,220 time points and rejected 5,156, with 128,952 Newton iterations. Device evaluation took 277 s of it (about 2.1 ms an iteration for 822 MOSFETs), the sparse factorization 35 s.

The time points sit at about 42 per clock cycle, spread evenly over the calibration and the idle time after done. Every corner of the clock's 1 ns edges is a breakpoint, and after a breakpoint ngspice restarts the step at a tenth of the last one (about 17 ps) and can only double it from there. Each edge therefore costs 10 to 12 points on its way back to a step of 25 ns. The circuit itself adds little: the idle clock cycles after done, where nothing but the clock gate moves, cost 37 points each.

## Attempts

Each attempt was run on the first 50 us of that deck at tt, one thread, six runs at once, and, where the time gain was worth it, on the whole deck for its figures. The figures of the whole deck at reltol 5e-4 lie within 4 nA of the default ones on the copier residual (-83.7 against -87.9 nA), within 1.2 nA on a's release and within 0.012 points on the Ceq error, so the default tolerances are converged, and a change that moves these figures more than that loses accuracy.

| Change | 50 us run | Iterations | Whole deck at tt | Kept |
|---|---|---|---|---|
| none | 375 s | 128,952 | residual -87.9 nA, a release +64.0 nA, Ceq error 0.45%, odac code 0 | |
| reltol 2e-3 | 313 s | 100,049 | not run | no |
| device bypass | 256 s | 131,537 | residual -216.4 nA, a release -338.2 nA, Ceq error 0.76% | no |
| bypass, vntol 0.1 uV | | | residual +0.8 nA, Ceq error -1.12%, code 10 | no |
| bypass, reltol 2e-3 | 188 s | 101,398 | residual +413.6 nA, a release +745.2 nA, odac code +2 | no |
| bypass, reltol 5e-4 | | | residual -449.0 nA, a release +248.3 nA, Ceq error 0.52%, odac code +1 | no |
| trtol 10 | 418 s | 128,952 | | no |
| Gear integration | 574 s | 176,508 | | no |
| clock edges of 2 ns | 499 s | 177,232 | | no |
| bridge edges of 1 ns | 407 s | 128,914 | | no |
| itl4 of 20 or 50 | 410 s, 372 s | 128,952 | | no |
| clock from a tanh of a sine, no breakpoints, step at most 20 ns | 355 s | 108,220 | | no |
| clock from a tanh of a triangle, step at most 20 ns | 347 s | 118,087 | | no |
| the same with no step limit | 25 s | 7,592 | the steps pass over the clock's edges | no |
| print step of 500 ns or 1 us instead of 200 ns (whole deck, revision 237fdaa, three runs at once) | | | 285 s and 276 s against 303 s; Ceq 422.007 and 421.851 against 422.011 pF; the 0.7 us window of the current once done holds no time point, so its measure fails | no |
| tokap_odac's unit devices as one instance a bit (m and the kit's mult) | | | residual -87.905 nA, Ceq 421.835 against 421.883 pF | yes |
| the clock only from 1.4 us (six edges before en) to the end of the idle window | | | the same code, offset code, residual and current once done at the three corners, idle current 0.5 uA higher | yes |

A breakpoint-free clock needs a step limit, or the steps pass over whole clock cycles, and with the limit the rejected points take back most of what the fewer accepted points save. Bypass, alone or with another reltol, moves the copier's residual, a's release current and the Ceq error by more than the figures' own margins. reltol 2e-3 alone was not run on the whole deck, since together with bypass it moved the residual by 500 nA. The sign-off keeps the default tolerances.

The two kept changes take 52 MOSFETs out of the 822 (tokap_odac's 62 unit devices become 10 instances, each repeating its unit with the kit's own mismatch scaling for that many units) and 3.7 us out of the 45.9 us that the clock ran. The whole deck then took 309 s at tt, 259 s at ss_cold and 423 s at ff_hot with three runs at once (`signoff sim signoff/tokap.toml calibrate --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/spd2`), on the extracted core. The idle current is now averaged over ten clock cycles instead of twenty, from 1.5 us after done as before, and reads about 0.5 uA higher since the current still settles through the second half of the old window. The bench stops with an error if done comes so late that the window passes the clock's last edge.

The two planted faults that ran the calibrate bench are now aimed at shorter benches: the copier's sample-phase slip at the copier's drain level on the aznoise bench, and the hold-release slip at the logic's self-checking bench, whose step table expects hold low from the settle step on.

In the clean-clone sign-off of revision 237fdaa (`bash .ci/run`, 8 cores, eight runs at once) the 33 calibrate runs took 12,575 CPU seconds, 4.4 to 8.6 minutes each, against 14,926 seconds before. The spec group took 1818 s, the faults 58 s (495 s before), and the whole CI 31.8 minutes. The check run of revision ab3e8d5, whose simulations are the same and whose figures came out equal, took 10,982 CPU seconds for the calibrate runs (3.6 to 7.8 minutes each) and 29.2 minutes in all, so the spread between two runs on the same machine is about 8%. With the clock's edge count and the device count left, a run stayed above the aim of 3 CPU minutes, and the CI met its 30 minutes only without margin, until the logic took a digital clock through its quiet cycles (below).

## Digital clock through the quiet cycles

Most of the time points were the clock's own: after each edge ngspice restarts the step at a tenth of the last one, so every cycle of the 388 cost about 47 points whether or not anything moved. The logic in d_cosim only needs an edge, and a digital edge (XSPICE d_osc, ANDed with a window and ORed with the gate cell's output after its bridge) puts no breakpoint into the analog solution. The bench therefore drives the kit's gate cell with the analog clock only where the logic's outputs or a comparator switch, and gives the logic the digital clock through the cycles between:

| Analog clock | Cycles | Why |
|---|---|---|
| 1.4 us to the first trial's settle step | 22 | the gate cell passes the clock at the start, and the start and hold steps switch every block |
| two cycles before each copier sample to the ramp's start | 4 a trial | the residual and a's release are read here |
| one cycle before each strobe through the next trial's settle step | 7 a trial | the comparator decides, and hold, rst and az switch |
| the last strobe through the offset search and the idle window | 47 | tokap_ocomp decides every third cycle, done rises, and the gate cell stops the clock |

The digital clock runs through the 260 cycles of the auto-zero and the ramp in which no output of the logic moves. Its edges are delayed by 0.72 ns (rise) and 0.84 ns (fall) to line up with those of the gate cell and its bridge.

Every run below is the transient deck at tt without mismatch, composed with the header and netlist of the `signoff sim` run of 5dd1d43 (build/base_tt) and run by `ngspice -b` with signoff's start-up file, without the frozen-noise draws. The first row is the deck of 5dd1d43 itself, and it reproduces that `signoff sim` run to the printed digits. Time is ngspice's elapsed time on one thread with other runs beside it.

| Clock for the logic | Time | Points | Residual | a's release | Ceq | tcal_us |
|---|---|---|---|---|---|---|
| analog throughout (5dd1d43) | 253 s | 22,707 | -102.6 nA | +45.8 nA | 422.011 pF | 38.901 |
| digital from 2.27 to 40.67 us | 83 s | 7,423 | -121.0 nA | +71.7 nA | 421.925 pF | 38.801 |
| the same at reltol 5e-4 | 89 s | 8,906 | -99.9 nA | +45.8 nA | 421.879 pF | 38.701 |
| digital, with a dummy pulse that repeats the clock's edges into a resistor | 127 s | 16,850 | -112.7 nA | +43.7 nA | 422.023 pF | 38.901 |
| digital, analog for four cycles around each copier sample | 68 s | 8,344 | -112.9 nA | +46.2 nA | 422.011 pF | 38.901 |
| digital, analog as in the table above (kept) | 113 s | 10,511 | -100.9 nA | +45.0 nA | 422.012 pF | 38.901 |

With the digital clock throughout, two things went wrong. The logic counted too many cycles in some runs (tcal_us 38.801 and 38.701, one and two cycles short). Where the analog solver rejects a step after d_cosim has let the logic take an edge, the step is redone from up to 65 ns earlier, the clock's last fall and rise are replayed, and the logic takes the same edge twice (Icarus's shim prints "time reversal" each time). With the analog clock no such reversal appeared in any run. The figures also drifted. The residual and a's release are read over 80 and 100 ns windows at the copier's sample, and without the clock's breakpoints those windows held only a few time points. The dummy-pulse run shows that the breakpoints alone do not restore the residual, and the gate cell's own switching matters as well: in the deck of 5dd1d43 the residual moves by 7 nA when the supply's 0.2 Ohm is taken out.

The kept arrangement takes the analog clock wherever the logic's outputs switch. It gave no time reversal at tt, ss_cold or ff_hot, and its figures lie within the tolerances above: the residual within 1.7 nA, a's release within 0.8 nA, Ceq within 0.001 pF, and the code, the offset code, tcal_us, the untrimmed error and the current once done unchanged. The idle current of the calibration blocks reads 2.5 nA higher (0.095 against 0.093 uA). The bench still fails a run whose logic ran more than 50 ns ahead of the analog solver, since a replay that reaches back past the clock's last fall can give a second edge, and it checks the length of every step in cycles: en to the first sample 27, each sample to its strobe 55, each strobe to the next sample 17 and en to done 389.

Time points of the whole deck at tt by segment, before (5dd1d43, `signoff sim signoff/tokap.toml calibrate --corner tt --samples 0 --out build/base_tt`) and after (this deck with the frozen-noise draws, `--out build/seg_t`):

| Segment | Before | Points a cycle | After | Points a cycle |
|---|---|---|---|---|
| power-up, 0 to 2 us | 437 | 21.8 | 437 | 21.8 |
| start and trial 1, to 10.2 us | 3,783 | 46.1 | 1,367 | 16.7 |
| trial 2 | 3,494 | 48.5 | 1,019 | 14.2 |
| trial 3 | 3,436 | 47.7 | 1,020 | 14.2 |
| trial 4 | 3,439 | 47.8 | 1,027 | 14.3 |
| trial 5 | 3,446 | 47.9 | 1,009 | 14.0 |
| offset search, 39.0 to 40.9 us | 1,692 | 89.1 | 1,691 | 89.0 |
| idle window, to 43.4 us | 1,004 | 40.2 | 951 | 38.0 |
| to the forced levels at 47 us | 86 | | 88 | |
| forced levels, to 60 us | 102 | | 102 | |
| Ceq sweep, code found | 500 | | 500 | |
| gap | 133 | | 133 | |
| Ceq sweep, code 15 | 500 | | 500 | |
| gap | 154 | | 154 | |
| Ceq sweep, code 16 | 501 | | 501 | |
| total | 22,707 | | 10,499 | |

One calibrate run at tt now takes 120 CPU seconds (`/usr/bin/time` on `signoff sim ... --out build/seg_t`), of which the .noise step for the frozen-noise estimate takes 22 s, against 281 CPU seconds for the deck of 5dd1d43 under the same load. The offset search and the idle window now make a quarter of the transient's points, and both keep the analog clock: the search because tokap_ocomp decides every third cycle, and the idle window because the idle current must be read with the clock running into the gate cell.

The clean-clone run of `bash .ci/run` on da386d3, with these calibrate runs and their .noise steps, took 99 CPU minutes and 14 minutes on 8 cores, against 204 CPU minutes and 28 minutes for that of 6049452, and the run on d90edac, with the same figures, took 104 CPU minutes. Both are within the 150 CPU minutes of a 2-core machine, and about at the aim of 100. No calibrate run of it showed a time reversal, and every step took its count of cycles.
