# Offset DAC sourcing switch at mid-rail

Each bit of tokap_odac passes its cascode's current to vx through a transmission gate. With the n and p devices both standard-Vt, an op sweep of tokap_bias and tokap_odac alone at ss_cold (schematic, full scale sourcing, cal low, vx forced) showed the p cascode drains following vx up to 0.8 V and then stopping at about 1.22 V for every vx from 0.9 to 1.1 V.

## Cause

At ss_cold the nfet of the gate turns off once vx is within about 0.85 V of vdd, and the pfet with its gate at vss needs about 1.2 V at its source, because pfet_01v8 has a Vt near 1 V at -40 C and the n-well at vdd adds body effect. The cascode drain has to rise that far before the current passes, which leaves the lvt p cascodes (gate at pcl, 0.50 V) about 0.2 V from triode.

## Fix

The pfet of each p bit's gate is a pfet_01v8_lvt of the same size. The n bits keep standard-Vt devices, because their current passes through the nfet at every level of vx and an lvt gate from a node at vdd leaks into vx. A trial with both devices of every gate lvt leaked 5 uA into vx at ff_hot with the code at 0.

| Corner | Full scale sourcing at vx = 0.5 / 0.8 / 1.1 V (uA) | Full scale sinking (uA) | Code 0 (nA) |
|---|---|---|---|
| ss_cold | 10.887 / 10.883 / 10.877 | 10.067 / 10.070 / 10.071 | below 0.01 |
| ff_hot | 12.944 / 12.941 / 12.934 | 13.122 / 13.131 / 13.135 | 0.08 to 0.12 |

These are schematic figures from the op sweep above. The cascode drains now follow vx within 6 mV from 0.5 to 1.25 V at ss_cold.

## Parallel resistance at full scale

With the impedance testbench holding tokap_odac at full scale sourcing, the parallel resistance at t = 0.8 V still falls to 0.22 MOhm at ss_cold and trim code 31 (0.34 MOhm at trim code 0, 0.27 MOhm at 16), while it is 2.0 to 3.3 MOhm at t = 0.5 and 1.1 V. An op run of that testbench at ss_cold puts vx at 0.965 V for t = 0.8 V, 0.504 V for t = 0.5 V and 1.150 V for t = 1.1 V: the 11.4 uA of the full scale flows through the output switch of tokap_az from vx to t, which has the same dead zone at mid-rail, and lifts vx by 165 mV. The DAC itself changes its current by about 4 nA over that range. The output switch of tokap_az must conduct at mid-rail at ss_cold (an lvt pfet, for instance) before the impedance and stability testbenches can hold tokap_odac at its worst code, so they still hold it at code 0. The run is `signoff sim signoff/tokap.toml impedance --corner ss_cold` with the testbench's offset DAC set to full scale, extracted core.

## Output switch of tokap_az

Both devices of the output switch are now lvt (nfet_01v8_lvt 4/0.15 um, pfet_01v8_lvt 12/0.35 um, since the lvt pfet has no 0.15 um bin). With the testbenches' offset DAC set to full scale sourcing, the parallel resistance at ss_cold rose from 0.22 MOhm to at least 1.78 MOhm at t = 0.8 V, but one point reads 1.443 MOhm against 1.5 (`signoff sim signoff/tokap.toml impedance --corner ss_cold --out build/imp3_ss_cold`, extracted core). At ff_hot every point is 3.2 to 9.3 MOhm (`--corner ff_hot --out build/imp3_ff_hot`). The stability testbench at ff_hot, still at code 0, gives 58.0 deg of phase margin and 89.8 deg for the copier (`signoff sim signoff/tokap.toml stability --corner ff_hot --out build/stab3_ff_hot`). Because ss_cold still misses, the impedance and stability testbenches keep tokap_odac at code 0.
