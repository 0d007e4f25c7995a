* Tokap multiplier core

.subckt tokap_cmul vdd vss t a vo vx vcm vhold nbias pbias ncas pcas g3n g3p hold

* base capacitor, top plate at a so that nothing but wiring loads the sense node
* Nine 30 x 27.6 um units make 15.1 pF, since the kit's generator draws no MIM side
* over 30 um.
xc1 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xc2 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xc3 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xc4 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xc5 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xc6 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xc7 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xc8 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xc9 a t sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6

* compensation at t
* The copier sees only vx, so Cc sits on the filter side of the switch. Its 2 kOhm series
* resistor puts a zero near 8 MHz, just under the scaled loop's crossover at code 31.
* Six MIM units make its 10.1 pF.
xrcc t tc vss sky130_fd_pr__res_high_po_1p41 l=6.8
xcc1 tc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xcc2 tc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xcc3 tc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xcc4 tc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xcc5 tc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6
xcc6 tc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.6

* input pair, 6.5 uA a side in weak inversion
* No wider than 12 um, because its drain junction and overlap load d1, the slowest node of
* the scaled loop. The 1.5 um channel keeps W/L, and so gm, which sets the series resistance.
xm1 d1 vcm s1 vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 d2 a s2 vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* two tails, 7 uA each, long for matching
* Each carries half of the Msd bias current on top of the pair's 6.5 uA.
xt1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.63 l=4 ad=1.343 as=1.343 pd=9.84 ps=9.84
xt2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.63 l=4 ad=1.343 as=1.343 pd=9.84 ps=9.84

* Msd in triode, 9 to 13 kOhm between the sources
* The gates sit one replica Vgs above sm, so the overdrive is set by the replica's
* current and not by vdd. The replica is an lvt device, whose Vgs less the Msd threshold
* grows faster with temperature than the square-root law alone. Msd then loses
* resistance as it heats, against the pair's falling gm, and gmo falls by a quarter from
* -40 to 95 C where it fell by 40% with the gates at vdd. The crossover at code 31 and
* the series resistance at code 0 both follow gmo.
xsd1 s1 gsd sm vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xsd2 sm gsd s2 vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xsdr gsd gsd sm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdi gsd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.75 l=6 ad=0.798 as=0.798 pd=6.08 ps=6.08

* bias reset at the pair's drains
* Each source supplies 4.8 uA of the tail current, so the loads and every copy of them
* carry only 1.7 uA: the chain's offset current scales with the class-A current of its
* early stages. A mismatch between the two sources moves only a against vcm.
xra d1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=6 ad=3.828 as=3.828 pd=26.98 ps=26.98
xrb d2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=6 ad=3.828 as=3.828 pd=26.98 ps=26.98

* pair loads, 1.7 uA in 2 um2 lvt pfets at W/L = 0.5 (gm/Id near 5)
* Every diode is a wide-swing cascode input, so that it sees the same drain voltage
* as its copies.
xpa d1c d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpac d1 pcas d1c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb d2c d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbc d2 pcas d2c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side b turned round to an nmos diode, 16 um2 at W/L = 0.25
* The nb units are large because xcnb loads nb anyway, and their gate capacitance is taken
* out of xcnb. xvon and xs1n reach vx with the chain's full gain.
xpbm pbm d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbmc nb pcas pbm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nbc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbc nb ncas nbc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense output vo
xvop vop d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvopc vo pcas vop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvon von nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvonc vo ncas von vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1, x3, into the stage-2 diodes without a reset
xs1p1 s1p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p2 s1p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p3 s1p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pc n2 pcas s1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1n1 s1n nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n2 s1n nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n3 s1n nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1nc p2 ncas s1n vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage 2 input diodes, 5.1 uA
* The p half sits on side b, behind nb's roll-off, so its units are 16 um2 (W/L = 1) against
* the lvt pfet's mismatch. The n half is on side a, where n2 must stay fast, and keeps 4 um2.
xn2 n2c n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c n2 ncas n2c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 p2c p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2c p2 pcas p2c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2, x3, cascoded; each half crosses over to the other polarity
xs2p1 s2p p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p2 s2p p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p3 s2p p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pc g3n pcas s2p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2n1 s2n n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n2 s2n n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n3 s2n n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nc g3p ncas s2n vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage 3 input diodes, 15 uA each
* Wide units (W/L = 4) keep Vdsat near 0.2 V, which leaves both output cascodes saturated
* for t from 0.5 to 1.1 V at every corner. The pfet units are 5/1.25 um, not larger,
* because g3p carries every p unit of the last stage and the trim, and its pole sets most
* of the scaled loop's phase margin once the wiring is extracted.
xn3a n3c g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3b n3c g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3c n3c g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3a p3c g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp3b p3c g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp3c p3c g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3cas g3n ncas n3c vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3cas g3p pcas p3c vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* stage 3 fixed part, 6.8 units against 3: k3 = 2.27, and the trim adds up to 1.32
* The fixed part puts the codes for 420 pF at 10 kHz near 4 at ss_cold, 11.5 at tt and
* 19.6 at ff_hot, and not on the middle code at tt, because C2's corner moves C1's
* target the other way. The p cascode is at L = 2 um, since the lvt pfet's output
* conductance sets the parallel resistance.
xs3p1 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3p2 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3p3 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3p4 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3p5 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3p6 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3p7 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3pc vx pcas s3p vdd sky130_fd_pr__pfet_01v8_lvt w=108.8 l=2 ad=31.55 as=31.55 pd=218.2 ps=218.2
xs3n1 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n2 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n3 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n4 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n5 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n6 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n7 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs3nc vx ncas s3n vss sky130_fd_pr__nfet_01v8 w=27.2 l=1 ad=7.888 as=7.888 pd=54.98 ps=54.98

* hold switch from a to vhold
* Low-Vt devices, because a regular 0.15 um nfet is nearly off at a's level at ss_cold
* and slows a's recovery after t's reset. Once released, a sits within millivolts of vhold,
* so the switch's off leakage stays small at ff_hot.
xhn a hold vhold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp a holdb vhold vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* n-path roll-off
* The side-b half reaches vx through one more mirror than side a. Slowing it well below
* crossover leaves the loop with a single path there, which is worth about 15 deg at
* ff_hot; the series resistance at 1 MHz pays for it. The MIM is only 0.35 pF, because the
* larger units on nb and p2 already slow side b, and the series resistance is tightest at
* ff, 95 C and 1.71 V.
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

.ends
