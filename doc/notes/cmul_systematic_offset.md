# Systematic offset of the chain at vx

The first cut of tokap_cmul left 15 uA of DC current at vx at tt with no mismatch, half the ramp current and well beyond the copier's range.

Cause: the diodes of each mirror sat at their own Vgs while their copies sat at the drain voltage that their cascodes or the next stage set. At L = 0.5 um the difference in drain voltage moved each ratio by several percent, and the pair settled with 5.4 uA on one side and 4.0 uA on the other because the follower balanced vo's two halves instead of the pair. Every error before stage 2 is multiplied by nine at vx.

Fix: every diode is a wide-swing cascode input (a cascode at ncas or pcas between the input node and the diode's drain), so diodes and copies see the same drain voltage. The systematic offset fell to 2 to 5 uA (op run of the core at tt, code 16), which the copier in tokap_az takes up.

At ff_hot the same core still left 8 to 11 uA at vx (impedance bench, all codes). Two causes remained. The wide-swing cascodes of the pfet diodes sat in triode, because the lvt pfets in weak inversion had a Vsg of only 0.34 V, less than the 0.28 V across the device below plus the cascode's own Vdsat. And the stage-2 reset took 10 uA from the n half through nbias but from the p half through pbias, two mirrors that differed by 0.7 uA, nine times over at vx.

Fix: the mirror units run in strong inversion (pfet W/L = 2, nfet W/L = 1 at 5 uA), and the p reset is now a pfet mirror of the same nfet copies that make the n reset. The op run of the core gave 0.5 uA at tt and 2.6 uA at ff_hot, code 16.

## ss_cold, with the reset at the pair's drains

With the loads at 1.7 µA the core left 2.5 to 3.7 µA at vx at ss_cold (offset testbench, no mismatch) and less than 0.5 µA at the other corners.

Cause: vcm sat at 1.31 V at ss_cold, because the replica's lvt diode never fell below 0.5 V there. vo, joined to a at vcm, then left vo's p cascode 36 mV of drain voltage, in triode, and vo's half no longer matched the stage-1 copies.

Fix: the replica's lower device in tokap_bias is a long nfet in triode with its gate at vcm, which puts vcm between 0.94 and 1.05 V over the corners. The same run gives at most 0.65 µA at every corner and code (`signoff sim signoff/tokap.toml offset --corner CORNER`). The vhold replica must carry the same drop, so that a's release step stays small.
