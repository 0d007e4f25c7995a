# Ramp current over the corners

The ramp's current sets the capacitance that the search finds, one for one. The first cut gave 29.4 uA at tt, -1.9%, and the calibrate run at that corner ended two codes low.

Cause: the cascode level of the pfet mirror left the mirror devices close to the edge of saturation, where 9 mV between the diode's and the copies' drains moved the copies by 2%.

Fix: a longer cascode-level diode (L = 6 um) leaves about 0.55 V across the mirror devices. The op runs of the ramp alone at t = 0.77 V then gave 30.04 uA at tt (+0.1%), -2.4% at ss_cold and +1.8% at ff_hot.

Still open: at -40 C the steering switch drops 0.42 V and pushes the output cascode to the edge of triode, and at ff_hot the nfet copy of the reference sits with its drain 0.25 V above the diode's. Both errors stay outside the 0.5% of the error budget and move Ceq by the same amount at those corners. A trial with 16 um steering switches gave -1.5% at ss_cold and +1.9% at ff_hot in the same op runs; it is not in this revision because it was not run through the whole circuit.
