# pbias branch current after the reference became a stack

## Cause

When the reference diode grew from one W=4 L=2 nfet to a stack of three W=14 L=20 devices, the copy into the pbias branch (xmn1) was first drawn as two W=7 L=20 devices. Its W/L was then 0.75 of half the reference's, and the pbias branch carried 7.6 uA instead of 5 uA at tt. Every branch mirrored from pbias grew by half, and tokap_bias drew 40 uA from vdd.

## Fix

xmn1 is the reference stack itself at half the width: three W=7 L=20 devices in series. The op run of tokap_bias at tt gives 5.01 uA in the pbias branch.
