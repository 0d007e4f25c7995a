# Ramp mismatch

The second pass of the ramp had a sigma of about 1.4% (30 samples at tt) against the 0.2% that the error budget gives the ramp's mismatch.

## Cause

Two parts of the ramp set its mismatch, and both were far too small or too weak.

- The copy of the reference current was a W=4 L=2 nfet, the same as the reference diode in tokap_bias. At 10 uA gm/Id is about 10, and the two 8 um2 devices differ by 1.7 mV sigma, which alone gives 1.6%.
- The p mirror used 1024 um2 low-Vt units in weak inversion. The kit's low-Vt pfet matches far worse than the regular one (10.9 mV um against 5.9 mV um), and at gm/Id near 20 the mirror added about 0.8%.

The regular pfet does not help: at 10 uA its Vsg is 1.2 to 1.4 V at ss_cold, which leaves nothing for the copy under the mirror's gate.

## Fix

- The reference in tokap_bias is a stack of three nfets, W=14 L=20, in strong inversion, and the ramp copies it with an identical stack. In strong inversion the current's sensitivity to Vt falls with L alone, so the stack is long rather than wide. An lvt cascode above each stack puts both drains at the same level (mref in tokap_bias, d3 in the ramp), near 0.5 V. The copy of the reference into the pbias branch (xmn1) is the same stack at half the width.
- The p mirror units are 2048 um2 low-Vt pfets, each on its own 31 kOhm res_high_po that takes 0.3 V, which divides their Vt mismatch by about four. Each unit sits in its own well tied to its source.

The ramp bench takes the real tokap_bias with 10 uA into its pin, so the reference stack's mismatch is in every sample. Schematic figures, `signoff sim signoff/tokap.toml ramp --corner C --samples 10` (runs build/ramp_final_m_C):

| Corner | Sigma of the current at t = 0.77 V | Worst of 10 samples |
|---|---|---|
| tt | 0.124% | -0.27% |
| ss_cold | 0.136% | -0.34% |
| ff_hot | 0.117% | +0.23% |

A 1024 um2 unit gave 0.14% at tt and a stack of two nfets gave 0.18%, in the same runs with other sizes unchanged.
