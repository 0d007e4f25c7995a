* Tokap ramp source

.subckt tokap_ramp vdd vss rbias cal steer t

* Invert cal
xcalbn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcalbp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Take back the copy's turn-on charge
* The copy's channels rest in triode at vss and give up their charge to rbias as the
* stack's nodes rise with cal. xkc forms its channel on the same edge and takes about
* as much back.
xkc calb rbias calb vss sky130_fd_pr__nfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Copy the reference
* The stack and its cascode repeat the reference in tokap_bias device for
* device, so d3 sits where the reference's mref does at every corner. Three
* 280 um2 devices in series give about 0.06% sigma on the copy.
xcp1 d3 rbias c1 vss sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcp2 c1 rbias c2 vss sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcp3 c2 rbias vss vss sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xncas d4 rbias d3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ 80 um2: d3 sits near the stack's knee
xcut pg cal d4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cut the p mirror from vdd when cal is low
* pg rests at vss, so the mirror starts with too much current and its diode
* lifts pg within a few hundred ns, rather than the copy slewing 50 pF of
* gates down from vdd.
xpsw vs calb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoffpg pg calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror 10 uA into 3 x 10 uA
* The low-Vt pfet matches poorly (10.9 mV um), so each unit is 2048 um2 and
* sits on 31 kOhm that takes 0.3 V, which divides its Vt mismatch by about
* four. Each unit has its own well tied to its source, because the body effect
* would cost the headroom that the copy's cascode needs at ss_cold.
xrin vs s0 vss sky130_fd_pr__res_high_po w=2.85 l=270
xuin x1 pg s0 s0 sky130_fd_pr__pfet_01v8_lvt w=256 l=8 nf=8 ad=37.12 as=46.4 pd=258.32 ps=322.9
xcin pg vcp x1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xrout0 vs s1 vss sky130_fd_pr__res_high_po w=2.85 l=270
xuout0 x2 pg s1 s1 sky130_fd_pr__pfet_01v8_lvt w=256 l=8 nf=8 ad=37.12 as=46.4 pd=258.32 ps=322.9
xcout0 o vcp x2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xrout1 vs s2 vss sky130_fd_pr__res_high_po w=2.85 l=270
xuout1 x2 pg s2 s2 sky130_fd_pr__pfet_01v8_lvt w=256 l=8 nf=8 ad=37.12 as=46.4 pd=258.32 ps=322.9
xcout1 o vcp x2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xrout2 vs s3 vss sky130_fd_pr__res_high_po w=2.85 l=270
xuout2 x2 pg s3 s3 sky130_fd_pr__pfet_01v8_lvt w=256 l=8 nf=8 ad=37.12 as=46.4 pd=258.32 ps=322.9
xcout2 o vcp x2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* Bias the cascodes so that every unit sees the same drain voltage
* xcb matches the cascodes in current density and body bias, so x1 and x2 sit
* Ib R below vs. The sink needs no accuracy.
xrb vs y vss sky130_fd_pr__res_high_po w=0.69 l=115
xcb vcp vcp y vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xsink vcp rbias sk vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
cwpg pg vss 20f

.ends tokap_ramp
