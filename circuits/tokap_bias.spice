* Tokap bias distribution

.subckt tokap_bias vdd vss iref en nbias pbias ncas pcas vcm vhold rbias

* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference diode, 10 uA from the pin
* The ramp copies this stack one for one, so its mismatch is the ramp's. Three
* 280 um2 devices in series give about 0.06% sigma. A longer stack would leave
* rbias too slow to recover from the copy's turn-on at the start of calibration.
* xmrefc puts the stack's drain where the ramp's cascoded copy sits.
* rbias is this node through a poly filter, so ramp switching does not kick the master
xmrefc iref iref mref vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xmref1 mref iref mref1 vss sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmref2 mref1 iref mref2 vss sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmref3 mref2 iref vss vss sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrf iref rbias vss sky130_fd_pr__res_high_po_0p35 l=17.5
xcrf rbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Take back the pbias stack's turn-on charge, as xkc does in tokap_ramp
xkb enb iref enb vss sky130_fd_pr__nfet_01v8 w=9 l=20 ad=2.61 as=2.61 pd=18.58 ps=18.58

* pbias branch, 5 uA; series switch cuts the copy when disabled
xmn1a p1 iref pn1 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half of the reference stack
xmn1b pn1 iref pn2 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn1c pn2 iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xsn1 pbias en p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nbias branch, 5 uA
xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ncas, 2.5 uA into a weak diode: one Vdsat above an nmos Vgs
* W = 0.5 um keeps the last stage's n cascode saturated with vx down to 0.5 V at ff_hot
* while the early stages' bottom devices keep 0.2 V at ss_cold.
xmp3 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pcas, out of a weak diode at a copy of the core's class-A current
* The core's loads carry a tail's current less a bias reset's, which runs 50% higher at
* -40 C than at 95 C, and the last stage's units need their Vdsat to grow with it. A
* tail-like sink and a reset-like source, at 0.735 of a 6.5 uA tail and of a bias reset,
* feed the diode their difference, so pcas falls as the units' current rises and leaves them
* saturated with t at 1.1 V and vdd at 1.71 V at either end of the temperature range.
xmn4 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=3.16 l=4 ad=0.916 as=0.916 pd=6.9 ps=6.9
xmp4r pcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.7 l=6 ad=2.813 as=2.813 pd=19.98 ps=19.98
xmp4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vcm replica of the pair at its own current density: pair device over a tail-like drop
* The drop is a long nfet in triode with its gate at vcm, not a diode: an lvt diode never
* fell below 0.5 V at ss_cold, which left vcm at 1.31 V and vo's p cascode in triode.
* It gives 0.28 to 0.41 V over the corners, about 0.1 V above the tails' Vdsat. Two
* branches of 2.5 uA halve the replica's impedance, and so the noise that its current
* sources leave on vcm; the larger capacitor filters the rest from 1 MHz.
xmp5a vcm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5b vcm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1a vcm vcm r1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr1b vcm vcm r1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr2 r1 vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vhold reference
* A copy of the vcm replica, fed by xmp6 directly and by xmp7 through the level
* shift xmf1, so that it carries vcm's current at vcm's drain voltage.
xmp6 vr pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp7 vg pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf1a vg vg vr vr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmf1b vg vg vr vr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmr3a vr vr r2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr3b vr vr r2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr4 r2 vr vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vhold follower
* Eight units at 10 uA repeat the Vgs of the two in xmf1, so vhold sits at vr.
* A follower sources whatever t's reset pulls from a through the hold switch,
* where a class A replica slews at its bias current. The follower and xmf1 have
* their bodies at their sources, in deep n-well, so that vg stays within the
* pfet's headroom at ss_cold.
xmfa vdd vg vhold vhold sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmfb vdd vg vhold vhold sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmfc vdd vg vhold vhold sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmfd vdd vg vhold vhold sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmfe vdd vg vhold vhold sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmff vdd vg vhold vhold sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmfg vdd vg vhold vhold sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmfh vdd vg vhold vhold sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmsa vhold nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb vhold nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvh vhold vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Pull vg and vhold down while en is low
* The follower only sources, so vhold must start low: left floating it leaks up
* to 1.8 V at ff_hot and would take microseconds to come down through its sink.
xoffvg vg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffvh vhold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down clamps
xoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffnc ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffpc pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire loads
cw1 nbias vss 20f
cw2 pbias vss 20f
cw3 ncas vss 20f
cw4 pcas vss 20f
.ends
