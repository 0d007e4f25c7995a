* Tokap comparator

.subckt tokap_comp vdd vss inp inn clk q

* Buffer and delay the clock
* Every pfet that is off with clk low has l >= 0.35, because a 0.15 um pfet
* leaks about 70 nA/um at ff_hot.
xck1n ck1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck1p ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck3n ck3 ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck3p ck3 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck4n ck4 ck3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck4p ck4 ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l = 0.5 sets the track-to-evaluate gap

* Open the input switches before evaluation, close them after
xtrn1 trk ck2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrn2 trk ck4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrp1 xtr_m ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrp2 trk ck4 xtr_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrbn trkb trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrbp trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Enable evaluation once both clock phases are high
xenn1 enb ck2 xen_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn2 xen_m ck4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp1 enb ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp2 enb ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2n en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Delay the release of the inner nodes and the full tail
xel1n elb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xel1p elb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xel2n el elb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xel2p el elb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 ns: the pair channels form first
xes1n esb el vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xes1p esb el vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xes2n es esb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xes2p es esb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xes3n etb es vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xes3p etb es vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xes4n et etb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xes4p et etb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 ns more of integration on the weak tail

* Sample the inputs on hold capacitors
* inn comes from a 1 kOhm source with 10 pF, so a pair gate tied to it would be
* kicked by about 35 mV when the pair turns on. The gates are sampled instead,
* and the kick lands equally on the two 1.6 pF holds.
xsna inp trk ha vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspa inp trkb ha vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vt: tracks 0.6 to 1.25 V within the precharge at ss_cold
xcha0 ha vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcha1 ha vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 1.6 pF hold
xsnb inn trk hb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspb inn trkb hb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchb0 hb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xchb1 hb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Boost both holds by about 0.1 V while evaluating
* The pair sits in weak inversion at 0.6 V and ss_cold, and the boost keeps the
* decision within 25 ns there. The 0.4 pF a side match to about 0.05%.
xcba0 ha trkb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcba1 ha trkb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbb0 hb trkb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbb1 hb trkb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Limit the tail, then open it fully to regenerate
xtail tail en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limits the pair to moderate inversion, which divides the latch offset
xtail2 tail et vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Compare on the input pair
* 560 um2 a side gives 0.2 mV sigma from the pair alone, and the low current
* density keeps its gain high against the latch.
xina0 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina1 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina2 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina3 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina4 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina5 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina6 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina7 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina8 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina9 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina10 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina11 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina12 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xina13 xa ha tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb0 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb1 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb2 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb3 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb4 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb5 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb6 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb7 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb8 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb9 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb10 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb11 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb12 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb13 xb hb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Regenerate
xlna oa ob xa vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xlnb ob oa xb vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 36 um2: its offset reaches the input divided by 4 to 16
xlpa oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlpb ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8 um2: its offset reaches the input divided by more than 100

* Precharge the latch nodes
xpoa oa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpob ob en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxa xa el vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxb xb el vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held until the pair channels have formed
xeq xa es xb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equalizes xa and xb, hiding the precharge pfet mismatch

* Buffer the latch outputs
* The buffers load oa and ob alike whatever the state of the SR latch.
xbfan sa oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbfap sa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbfbn sb ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbfbp sb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the decision in an SR latch
xsran1 qn sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsran2 qn qp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsrap1 xsra_m sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrap2 qn qp xsra_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrbn1 qp sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsrbn2 qp qn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsrbp1 xsrb_m sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrbp2 qp qn xsrb_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive q
xoutn q qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp q qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Add wire loads
cwha ha vss 5f
cwhb hb vss 5f
cwq q vss 2f

.ends tokap_comp
