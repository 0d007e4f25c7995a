* Tokap offset auto-zero

.subckt tokap_az vdd vss vx vok nbias pbias az cal

* invert cal
xicn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xicp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output switch vx to vok, closed unless the copier tracks
* The switch closes only once sam has fallen. Closed on azb alone it pulled vx from the
* copier's level to t while the sampling switch still conducted, and cg followed by 0.6 mV.
xjp1 jm az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjp2 join sam jm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn1 join az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xjn2 join sam vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xjin joinb join vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xjip joinb join vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Both devices are lvt, because at ss_cold a standard-Vt pair left a dead zone around
* 0.9 V and the offset DAC's full scale lifted vx by 165 mV. Open, both sit with their
* gates 0.6 V or more beyond the off side, so lvt adds no leakage while the copier tracks.
xswn vx join vok vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp vx joinb vok vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bias gate follows pbias only while cal is high
xbgn pbias cal bg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbgp pbias calb bg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbgo bg cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* copier bias source, four units of 5 uA
* The copier sinks this 20 uA plus the chain's offset, so it takes offsets of either sign
* up to about 17 uA, above the systematic part plus 5 sigma at ss_cold and code 31
* (14.4 uA). A larger bias would only raise the copier's gm and the noise it freezes.
xbs1 bs bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbs2 bs bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbs3 bs bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbs4 bs bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc vx pc bs vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* local cascode levels, 5 uA each and only while cal is high
* nbias and pbias sit one Vgs from the rails, which left the copier and its bias source in
* triode at ss_cold, so both cascodes take their gates from weak diodes here.
xlf nc bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld nc nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlm pc nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnco nc calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpco pc cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* copier, cascoded for the parallel resistance at vx
* An lvt device puts vx near 0.78 V while the copier tracks, close to the middle of the
* 0.6 to 0.94 V that t spans during the ramp, so that the chain's output conductance
* leaves little residual.
xmc cs cg vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=4 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmcc vx nc cs vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* sampling switch with a half-size dummy, and the hold capacitor
* 8 pF on the copier's 110 to 140 uS gives a loop near 2.3 MHz (tau near 70 ns), which
* settles a 15 uA offset to 60 nA in 0.4 us, within the eight cycles of the auto-zero
* step. The switch is wide enough to keep its pole with vx above 30 MHz at ss_cold.
xsa vx sam cg vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd cg samb cg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sample only while az and cal are both high
* The offset search opens vx with az while the copier is off, and a switch closed on
* az alone would then tie vx to the copier's off pull-down.
xsn1 samb az sm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn2 sm cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp1 samb az vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp2 samb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsin sam samb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsip sam samb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs cg vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* copier off once done
* The cascode nodes are driven to the rail that reverse-biases each cascode, bs to vss and cs
* to vdd, so that neither floats back into vx once the copier is off.
xkb bs calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkc cs cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcoff cg calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cwx vx vss 30f
cwg cg vss 5f
.ends
