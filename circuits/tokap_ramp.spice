* Tokap ramp source

.subckt tokap_ramp vdd vss rbias cal steer t

* Invert cal
xcalbn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcalbp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Copy the bias current
* The copy must see the diode's own drain voltage: at L = 2 um the current
* moves by 0.7% per 100 mV of drain voltage. xncas sits on a gate made of the
* same two devices in series, so d1 settles within about 15 mV of rbias.
xcopy d1 rbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same device as the bias diode
xncas pg vcn d1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low-Vt: its drain must stay below pg at ss_cold

* Build the cascode gate vcn from a replica stack
xrep1 vr vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep2 vcn vcn vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xurep vcn pg vs vdd sky130_fd_pr__pfet_01v8_lvt w=124 l=8 nf=8 ad=17.98 as=22.47 pd=126.3 ps=157.9 $ 124 um against 128 um: offsets its larger drain voltage at tt
xoffn vcn calb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start the loop when cal rises
* With vcn low the copy carries nothing, so pg would never fall. xsu1 pulls
* pg down until vcn is up, then carries no current.
xsuin sug vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsuip sug vcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu1 pg sug su vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu2 su cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Cut the p mirror from vdd when cal is low
* All units share vs, so the switch drop does not touch their ratio.
xpsw vs calb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoffpg pg cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror 10 uA into 3 x 10 uA
* Low-Vt units, because the copy needs about 0.9 V under pg at ss_cold. Each
* unit is 1024 um2, about 1.2% 3 sigma on the mirror ratio.
xuin x1 pg vs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
xcin pg vcp x1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xuout0 x2 pg vs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
xcout0 o vcp x2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xuout1 x2 pg vs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
xcout1 o vcp x2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xuout2 x2 pg vs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
xcout2 o vcp x2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* Bias the cascodes so that every unit sees the same drain voltage
* xcb matches the cascodes in current density and body bias, so x1 and x2 sit
* Ib R below vs (about 0.3 V, 38 kOhm of res_high_po). The sink needs no
* accuracy.
xrb vs y vss sky130_fd_pr__res_high_po w=0.69 l=80
xcb vcp vcp y vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xsink vcp rbias sk vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsksw sk cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steer the output into t or the dump
* The dump diode holds o near 0.8 V, the middle of the ramp on t, so the
* cascode drain moves little when the current is steered.
xsb1n sb steer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb1p sb steer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2n sbb sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb2p sbb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst t sb o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd dump sbb o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Add wire loads
cwo o vss 10f
cwt t vss 10f

.ends tokap_ramp
