* Tokap loop filter

.subckt tokap_lf vdd vss cp vctrl t vrst iso rst

* Join vctrl to t through R
xr vctrl t vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4.00 kOhm at tt, heads included

* Hold vctrl on C2
* 22 units of 30 x 30 um, the largest MIM cell, give 40.0 pF.
xc2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_5 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_6 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_7 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_8 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_9 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_10 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_11 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_12 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_13 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_14 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_15 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_16 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_17 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_18 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_19 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_20 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_21 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_22 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Invert the switch controls
* The pfets are 0.35 um long, because a 0.15 um pfet leaks about 70 nA/um at ff_hot.
xisoinvn isob iso vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisoinvp isob iso vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Isolate cp from vctrl while iso is high
* Both halves are low-Vt, since regular devices are nearly off near 1 V at
* ss_cold. 96 um of nfet and 192 um of pfet hold 83 Ohm at 0.95 V there, the
* worst level from 0.4 to 1.4 V. When open, each gate is reverse biased by at
* least 0.4 V, so the channels leak far less than the junctions.
xisn1 cp isob vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisn2 cp isob vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisn3 cp isob vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisn4 cp isob vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisn5 cp isob vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisn6 cp isob vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisn7 cp isob vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisn8 cp isob vctrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp1 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp2 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp3 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp4 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp5 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp6 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp7 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp8 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp9 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp10 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp11 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp12 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp13 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp14 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp15 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisp16 cp iso vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Reset t to vrst while rst is high
* The nfet alone holds 150 Ohm at 0.6 V, and the pfet helps near 0.94 V.
xrsn1 t rst vrst vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsn2 t rst vrst vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsp1 t rstb vrst vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsp2 t rstb vrst vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Add wire loads
cwt t vss 20f
cwv vctrl vss 60f

.ends tokap_lf
