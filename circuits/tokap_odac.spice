* Tokap offset DAC
* Written by circuits/tokap_odac.py; edit the script, not this file.
* Sign and magnitude: os high sources the code's current into vx from the p units,
* os low sinks it through the n units. Every bit is so many unit devices (one instance, m and
* the kit's mult repeating the unit and its mismatch as separate units would), long and in
* strong inversion for matching (n 0.42/5.7, p 0.84/5.4, about 0.36 uA each
* at tt). Each bit steers its current to vx or to a dump at the far rail.

.subckt tokap_odac vdd vss vx nbias pbias ncas os om0 om1 om2 om3 om4 oh cal

* p cascode level, one n unit through a long diode
* pcas suits the core's units but leaves these, whose Vdsat is pbias's own overdrive,
* at the edge of triode. The diode runs at a quarter of the units' density, so the
* cascodes hold their sources about one overdrive further from vdd.
xcbn pcl nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbp pcl pcl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbc pcl vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds pcl against the cascodes' gate coupling

* array power: both while cal is high, only the sign's own once done
* Every unit of a powered array stays in saturation whatever the code, so the
* search never moves the gate charge on nbias and pbias, which the core shares.
xsn osb os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp osb os vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanpw pwpb os andpw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnpw andpw calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xappw pwpb os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbppw pwpb calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinpw pwp pwpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xippw pwp pwpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xannw pwnb osb andnw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnnw andnw calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapnw pwnb osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpnw pwnb calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinnw pwn pwnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipnw pwn pwnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* n cascodes to ncas unless only the p array is powered
xgnn ncas pwpb ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp ncas pwp ngate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgno ngate pwp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p cascodes to pcl unless only the n array is powered
xgpn pcl pwnb pgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpp pcl pwn pgate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpo pgate pwnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwng ngate vss 10f
cwpg pgate vss 10f

* bit 0, 1 unit each way
xn0u dn0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc0 cn0 ngate dn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0u dp0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=5.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc0 cp0 pgate dp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 0 steering
xann0 onn0b om0 andn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnn0 andn0 osb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapn0 onn0b om0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpn0 onn0b osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn0 onn0 onn0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipn0 onn0 onn0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanp0 onp0b om0 andp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp0 andp0 os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapp0 onp0b om0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpp0 onp0b os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp0 onp0 onp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp0 onp0 onp0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnn0 vx onn0 cn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspn0 vx onn0b cn0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdpn0 cn0 onn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnp0 vx onp0 cp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspp0 vx onp0b cp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnp0 cp0 onp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units each way
xn1u dn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xnc1 cn1 ngate dn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1u dp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=5.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpc1 cp1 pgate dp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bit 1 steering
xann1 onn1b om1 andn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnn1 andn1 osb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapn1 onn1b om1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpn1 onn1b osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn1 onn1 onn1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipn1 onn1 onn1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanp1 onp1b om1 andp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp1 andp1 os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapp1 onp1b om1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpp1 onp1b os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp1 onp1 onp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp1 onp1 onp1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnn1 vx onn1 cn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xspn1 vx onn1b cn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdpn1 cn1 onn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsnp1 vx onp1 cp1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xspp1 vx onp1b cp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdnp1 cp1 onp1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2, 4 units each way
xn2u dn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xnc2 cn2 ngate dn2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2u dp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=5.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpc2 cp2 pgate dp2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* bit 2 steering
xann2 onn2b om2 andn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnn2 andn2 osb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapn2 onn2b om2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpn2 onn2b osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn2 onn2 onn2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipn2 onn2 onn2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanp2 onp2b om2 andp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp2 andp2 os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapp2 onp2b om2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpp2 onp2b os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp2 onp2 onp2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp2 onp2 onp2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnn2 vx onn2 cn2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xspn2 vx onn2b cn2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdpn2 cn2 onn2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsnp2 vx onp2 cp2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xspp2 vx onp2b cp2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdnp2 cp2 onp2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 3, 8 units each way
xn3u dn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xnc3 cn3 ngate dn3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xp3u dp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=5.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpc3 cp3 pgate dp3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=2 ad=1.949 as=1.949 pd=14.02 ps=14.02
* bit 3 steering
xann3 onn3b om3 andn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnn3 andn3 osb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapn3 onn3b om3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpn3 onn3b osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn3 onn3 onn3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipn3 onn3 onn3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanp3 onp3b om3 andp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp3 andp3 os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapp3 onp3b om3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpp3 onp3b os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp3 onp3 onp3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp3 onp3 onp3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnn3 vx onn3 cn3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xspn3 vx onn3b cn3 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xdpn3 cn3 onn3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xsnp3 vx onp3 cp3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xspp3 vx onp3b cp3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xdnp3 cp3 onp3b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* bit 4, 16 units each way
xn4u dn4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xnc4 cn4 ngate dn4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
xp4u dp4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=5.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpc4 cp4 pgate dp4 vdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=2 ad=3.898 as=3.898 pd=27.46 ps=27.46
* bit 4 steering
xann4 onn4b om4 andn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnn4 andn4 osb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapn4 onn4b om4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpn4 onn4b osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn4 onn4 onn4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipn4 onn4 onn4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanp4 onp4b om4 andp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp4 andp4 os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapp4 onp4b om4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpp4 onp4b os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp4 onp4 onp4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp4 onp4 onp4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnn4 vx onn4 cn4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xspn4 vx onn4b cn4 vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.35 ad=3.898 as=3.898 pd=27.46 ps=27.46
xdpn4 cn4 onn4 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.35 ad=3.898 as=3.898 pd=27.46 ps=27.46
xsnp4 vx onp4 cp4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xspp4 vx onp4b cp4 vdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.898 as=3.898 pd=27.46 ps=27.46
xdnp4 cp4 onp4b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02

* half step against the sign, two units in series each way
xnh0 hn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnh1 dnh nbias hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhc cnh ngate dnh vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph0 hp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=5.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph1 dph pbias hp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=5.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphc cph pgate dph vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half step steering
xannh onnhb oh andnh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnnh andnh os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapnh onnhb oh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpnh onnhb os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinnh onnh onnhb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipnh onnh onnhb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanph onphb oh andph vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnph andph osb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapph onphb oh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpph onphb osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinph onph onphb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipph onph onphb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnnh vx onnh cnh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspnh vx onnhb cnh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdpnh cnh onnh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsnph vx onph cph vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspph vx onphb cph vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnph cph onphb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
cwx vx vss 20f
.ends
