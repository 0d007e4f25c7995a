# Systematic offset of the chain at vx

The first cut of tokap_cmul left 15 uA of DC current at vx at tt with no mismatch, half the ramp current and well beyond the copier's range.

Cause: the diodes of each mirror sat at their own Vgs while their copies sat at the drain voltage that their cascodes or the next stage set. At L = 0.5 um the difference in drain voltage moved each ratio by several percent, and the pair settled with 5.4 uA on one side and 4.0 uA on the other because the follower balanced vo's two halves instead of the pair. Every error before stage 2 is multiplied by nine at vx.

Fix: every diode is a wide-swing cascode input (a cascode at ncas or pcas between the input node and the diode's drain), so diodes and copies see the same drain voltage. The systematic offset fell to 2 to 5 uA (op run of the core at tt, code 16), which the copier in tokap_az takes up.

At ff_hot the same core still left 8 to 11 uA at vx (impedance bench, all codes). Two causes remained. The wide-swing cascodes of the pfet diodes sat in triode, because the lvt pfets in weak inversion had a Vsg of only 0.34 V, less than the 0.28 V across the device below plus the cascode's own Vdsat. And the stage-2 reset took 10 uA from the n half through nbias but from the p half through pbias, two mirrors that differed by 0.7 uA, nine times over at vx.

Fix: the mirror units run in strong inversion (pfet W/L = 2, nfet W/L = 1 at 5 uA), and the p reset is now a pfet mirror of the same nfet copies that make the n reset. The op run of the core gave 0.5 uA at tt and 2.6 uA at ff_hot, code 16.
