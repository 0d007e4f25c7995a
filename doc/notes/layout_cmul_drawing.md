# Drawing the multiplier core

Four versions of the layout script failed before the present one. The figures below come from signoff's DRC and LVS of the core in scratch configurations, and from stability runs at ff_hot and code 31 with the extracted core.

## Shorts between neighbouring fingers

The first row placed the next finger's source riser on the previous finger's body riser, because the loop that drew the stubs reused the variable that held the column's last riser. LVS found vdd, vss and most signal nets shorted through the substrate net. The column's end is now taken before the stubs are drawn.

## An old cell read back

`load` reads a saved .mag of the same name when one exists, so a second run in the same folder painted the new core over the old one: 117 DRC errors and every port shorted. The script now deletes its own cells before it draws.

## MIM arrays with unjoined plates

The generator's MIM arrays (nx, ny) did not join the plates of their units, and LVS counted five capacitors against two. Each MIM unit is now placed on its own pair of risers, in a line above the top channel, at x positions that no riser of the top row uses.

## Wiring on the most costly nodes

The first extracted core had 60 to 200 fF of wiring on d1, g3p, nb and s3p, where the schematic estimated 10 to 20 fF, and the scaled loop kept 35 deg of phase margin. Cascodes shared one group with every cascode on the same gate, so each drain net ran the length of that group, and the pair's drain d1 spanned 289 um. Cascodes and bias sources now group by the branch that they serve, wide devices take fingers of up to 10 um, and the groups are ordered on the span of their nets, with d1, d2, g3p, s1p, n2 and s3p weighted ten times. d1's track fell to about 100 um and the margin rose to 48 deg; the rest came from the core itself (see the note on its phase margin).
