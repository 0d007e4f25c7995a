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

In the clean-clone sign-off of revision 237fdaa (`bash .ci/run`, 8 cores, eight runs at once) the 33 calibrate runs took 12,575 CPU seconds, 4.4 to 8.6 minutes each, against 14,926 seconds before. The spec group took 1818 s, the faults 58 s (495 s before), and the whole CI 31.8 minutes. The check run of revision ab3e8d5, whose simulations are the same and whose figures came out equal, took 10,982 CPU seconds for the calibrate runs (3.6 to 7.8 minutes each) and 29.2 minutes in all, so the spread between two runs on the same machine is about 8%. What is left is set by the clock's edge count and the device count, and neither can go without changing what is simulated, so a run stays above the aim of 3 CPU minutes, and the CI meets its 30 minutes only without margin.
