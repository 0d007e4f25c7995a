# Hold switch of the sense node

The hold switch joins a to vhold while t slews, and it is opened before the copier samples. With regular 0.15 µm devices (nfet 2 µm, pfet 4 µm wide) the nfet is nearly off at a's level at ss_cold, so a recovers slowly after t's reset and the copier stores part of a's settling current.

## Fix

The switch is made of lvt devices, an nfet of 8/0.15 µm and a pfet of 16/0.35 µm. Once released, a sits within millivolts of vhold, so the off leakage of the wider switch is small even at ff_hot: the follower offset without mismatch stays at −0.032 mV there (offset testbench, extracted core).

The residual offset that the copier stores (calibrate testbench, `signoff sim signoff/tokap.toml calibrate --corner CORNER --samples 0`, extracted core with 5/1.25 µm stage-3 p units):

| Corner | Regular switch | lvt switch |
|---|---|---|
| tt | −144 nA | −174 nA |
| ss_cold | −303 nA | −155 nA |

The worst corner improves by half. At tt the larger switch injects more charge into a at release, which costs 30 nA. Both are still above the 60 nA of the copier residual row.
