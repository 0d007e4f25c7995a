# Operating point of the frozen-noise bench

With the copier's sampling switch driven from the inverted phase (the planted fault az_sample_phase), the aznoise testbench reported a frozen noise of 1.0 nA at tt, which meets the 60 nA row, although the copier was not in its loop at all (`signoff sim signoff/tokap.toml aznoise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/ft3` on a copy with the fault applied, schematic of every block but the extracted core).

## Cause

The bench runs .noise at the copier's gate in the auto-zero state and scales it by the copier's transconductance. With the switch open, nothing holds vx near t: it rises to 1.56 to 1.76 V, the copier's device leaves saturation, and gm_copier_us reads 4,600 to 1,260,000 uS against about 110 uS. The bench printed vx_az_v but no row judged it, so the noise figure came from a state that the circuit never works in.

## Fix

The row copier_drain_level holds vx_az_v within 0.6 to 0.94 V, the span that vx works over during the ramp, at every corner and over the 10 samples a corner. On the circuit as built, vx sits at 0.73 to 0.81 V (clean-clone sign-off of 237fdaa). With the fault, the row misses at every corner, so az_sample_phase is aimed at it, and the fault no longer needs a whole-circuit calibrate run to be caught.
