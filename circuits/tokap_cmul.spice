* Tokap multiplier core

.subckt tokap_cmul vdd vss t a vo vx vcm vhold nbias pbias ncas pcas g3n g3p hold

* base capacitor, top plate at a so that nothing but wiring loads the sense node
xc1 a t sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 a t sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 a t sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* compensation at t: the copier sees only vx, so Cc sits on the filter side of the switch
xcc1 t vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2 t vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* input pair, large for offset: weak inversion keeps gm up at 5 uA a side
xm1 d1 vcm s1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 d2 a s2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* two tails, 5 uA each
xt1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Msd in triode, about 10 kOhm between the sources: degeneration near 1.5
xsd1 s1 vdd sm vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd2 sm vdd s2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair loads, one pfet unit each; every diode is a wide-swing cascode input
* so that it sees the same drain voltage as its copies. Units run in strong inversion
* (pfet W/L = 2, nfet W/L = 1 at 5 uA), which keeps their Vgs well above the cascodes'
* Vdsat and lowers the current error of each mV of mismatch
xpa d1c d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpac d1 pcas d1c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb d2c d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbc d2 pcas d2c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side b turned round to an nmos diode
xpbm pbm d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbmc nb pcas pbm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nbc nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbc nb ncas nbc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense output vo, x1, cascoded
xvop vop d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvopc vo pcas vop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvon von nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvonc vo ncas von vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1, x3: three units each half, cascoded
xs1p1 s1p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p2 s1p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p3 s1p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pc n2 pcas s1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1n1 s1n nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1n2 s1n nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1n3 s1n nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1nc p2 ncas s1n vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bias reset before stage 2: 10 uA of the 15 uA taken away at each input
xr2n1 r2n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2n2 r2n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2nc n2 ncas r2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the p reset is a mirror of the same nfet copies, so that both halves lose the same
* 10 uA: any difference between them reaches vx nine times over
xr2m1 r2md nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2m2 r2md nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2mc r2mg ncas r2md vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2d1 r2dc r2mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2d2 r2dc r2mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2dc r2mg pcas r2dc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2p1 r2p r2mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2p2 r2p r2mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2pc p2 pcas r2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2 input diodes, 5 uA each
xn2 n2c n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2c n2 ncas n2c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 p2c p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2c p2 pcas p2c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2, x3, cascoded; each half crosses over to the other polarity
xs2p1 s2p p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p2 s2p p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p3 s2p p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pc g3n pcas s2p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2n1 s2n n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2n2 s2n n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2n3 s2n n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2nc g3p ncas s2n vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage 3 input diodes, 15 uA each; nmos at l=1 so that most trim slices stay above minimum width
xn3a n3c g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3b n3c g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3c n3c g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3a p3c g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3b p3c g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3c p3c g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3cas g3n ncas n3c vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3cas g3p pcas p3c vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* stage 3 fixed part, 6.8 units against 3: k3 = 2.27, the trim adds up to 1.32 in parallel,
* which puts 420 pF at code 15.5 with Cc and the wiring at t counted in Ceq;
* its pfets are at L = 1 um and its p cascode at L = 2 um, since the lvt pfet's output
* conductance sets the parallel resistance
xs3p1 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p2 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p3 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p4 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p5 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p6 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p7 s3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xs3pc vx pcas s3p vdd sky130_fd_pr__pfet_01v8_lvt w=108.8 l=2 ad=31.55 as=31.55 pd=218.2 ps=218.2
xs3n1 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n2 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n3 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n4 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n5 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n6 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n7 s3n g3n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xs3nc vx ncas s3n vss sky130_fd_pr__nfet_01v8 w=27.2 l=1 ad=7.888 as=7.888 pd=54.98 ps=54.98

* hold switch from a to vhold
xhn a hold vhold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp a holdb vhold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire loads
cwa a vss 20f
cwt t vss 100f
cwx vx vss 50f
cwo vo vss 20f
cwd1 d1 vss 10f
cwnb nb vss 10f
cwn2 n2 vss 10f
cwp2 p2 vss 10f
cwg3n g3n vss 20f
cwg3p g3p vss 20f
.ends
