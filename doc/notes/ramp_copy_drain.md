# Ramp error from the drain voltage of the bias copy

## Cause

The W=4 L=2 copy of the bias diode changes its current by about 0.7% per 100 mV of drain voltage. In the first cut the replica that sets the copy's cascode gate carried 13% more than 10 uA at ff_hot, partly from a start-up pfet into vcn and partly because the replica mirror unit sat at 0.54 V of drain voltage against 0.19 V in the input branch. The copy's drain then sat 22 mV above rbias, and the output was 1.1% high at ff_hot.

A second error came from the mirror units themselves: with 12 kOhm in the cascode bias the units had only 0.1 to 0.19 V across them, close to the edge of saturation at ff_hot.

## Fix

- The start-up pfet is replaced by an nfet that pulls pg down only while vcn is low, so it carries no current once the loop runs.
- The replica unit is 124 um wide against 128 um, which offsets its larger drain voltage.
- The cascode bias resistor is 38 kOhm, which puts about 0.3 V across every unit.

The output is then within 0.2% of 30.0 uA at every corner for t from 0.55 to 1.0 V.
