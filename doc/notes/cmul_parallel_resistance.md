# Parallel resistance of the first cut

The first cut of the core gave 0.79 MOhm at 100 Hz (impedance op and AC run at tt, code 16), below the 1.5 MOhm that the specification asks for.

Cause: the output cascodes of the last stage at L = 0.5 um gave too little intrinsic gain, so the output resistance at vx was near 1 MOhm.

Fix: the cascodes of the last stage and of the trim slices were made L = 1 um (p) and 1 to 2 um (n) at the same current density. The same run gave 1.9 MOhm. The margin is small, and ff_hot is expected to be lower.

The impedance bench then showed 1.07 MOhm at ff_hot and code 31. The output resistance at vx alone was 1.2 MOhm at tt, and nearly all of its conductance came from the p half: the lvt pfets of the last stage at L = 0.5 um had 7.6 uS each at 5 uA. They are now W = 2 um, L = 1 um (the stage-3 diodes and trim slices likewise), with the p cascode at L = 2 um. The op and AC run of the core at tt gave 2.4 MOhm at vx and 2.47 MOhm at t, code 16.
