# Offset DAC p units at the edge of triode

The first cut of tokap_odac gave its p cascodes their gates from pcas, as the core's own cascodes have. At tt and code 31 the MSB sourced 0.29 uA more than its 16 units should, a DNL of -0.3 LSB with no mismatch, and regular-Vt cascodes tried instead made the p side collapse to 2 uA at full scale.

## Cause

The p units mirror pbias, so their Vdsat is the overdrive of the pbias diode: 0.23 V at ss_cold, 0.30 V at tt and 0.36 V at ff_hot. With the cascode gates at pcas the units sat at a Vsd of 0.25 to 0.36 V, right at that limit, and the wider MSB cascode left its units a few tens of mV nearer triode than the LSB's. Regular-Vt cascodes need about 0.15 V more Vsg and pushed every unit into triode. The lvt cascodes at L = 0.5 um had a second fault: with their gates at vdd they leaked 0.32 uA into vx at ff_hot and code 0.

## Fix

- The p cascodes take their gate from pcl, a long lvt diode (0.42/12) fed by one n unit. It runs at about a quarter of the units' density, so the cascode sources sit one further overdrive below vdd. The units now keep 0.10 V (ss_cold), 0.13 V (tt) and 0.16 V (ff_hot) above Vdsat.
- The cascodes are lvt at L = 2 um, which leaves 87 nA of leakage at ff_hot with every bit off.
- Bits are switched at the cascode drains instead of at the cascode gates, so no switching charge reaches ncas or pcl.

Schematic figures from op runs of tokap_bias (committed revision) with tokap_odac, vx held at 0.8 V.
