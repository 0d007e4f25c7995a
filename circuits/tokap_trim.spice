* Tokap trim array
* Written by circuits/tokap_trim.py; edit the script, not this file.
* Binary slices of the last stage, n and p together, switched at their cascode gates
* so that the bottom devices keep loading g3n and g3p whatever the code. Slices under
* 2 um keep W/L by a longer channel, because narrower devices carry up to a quarter
* more current for their width; cascodes match the main ones' density.

.subckt tokap_trim vdd vss vx g3n g3p ncas pcas b0 b1 b2 b3 b4

* bit 0, 0.128 units against the 3 units of the stage-3 diodes
xp0 tp0 g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3.906 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc0 vx pg0 tp0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.048 l=2 ad=0.5939 as=0.5939 pd=4.676 ps=4.676
xn0 tn0 g3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=3.906 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc0 vx ng0 tn0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0 cascode gate switches
xin0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn0 ncas b0 ng0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp0 ncas bb0 ng0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgno0 ng0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp0 pcas b0 pg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpp0 pcas bb0 pg0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpo0 pg0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwg0 ng0 vss 2f
cwp0 pg0 vss 2f

* bit 1, 0.255 units against the 3 units of the stage-3 diodes
xp1 tp1 g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.961 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 vx pg1 tp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=2 ad=1.183 as=1.183 pd=8.74 ps=8.74
xn1 tn1 g3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.961 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc1 vx ng1 tn1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1 cascode gate switches
xin1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1 ncas b1 ng1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp1 ncas bb1 ng1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgno1 ng1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 pcas b1 pg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpp1 pcas bb1 pg1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpo1 pg1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwg1 ng1 vss 2f
cwp1 pg1 vss 2f

* bit 2, 0.511 units against the 3 units of the stage-3 diodes
xp2 tp2 g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.555 l=1.25 ad=0.7409 as=0.7409 pd=5.69 ps=5.69
xpc2 vx pg2 tp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8.176 l=2 ad=2.371 as=2.371 pd=16.93 ps=16.93
xn2 tn2 g3n vss vss sky130_fd_pr__nfet_01v8 w=2.044 l=1 ad=0.5928 as=0.5928 pd=4.668 ps=4.668
xnc2 vx ng2 tn2 vss sky130_fd_pr__nfet_01v8 w=2.044 l=1 ad=0.5928 as=0.5928 pd=4.668 ps=4.668
* bit 2 cascode gate switches
xin2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 ncas b2 ng2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp2 ncas bb2 ng2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgno2 ng2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2 pcas b2 pg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpp2 pcas bb2 pg2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpo2 pg2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwg2 ng2 vss 2f
cwp2 pg2 vss 2f

* bit 3, 1.022 units against the 3 units of the stage-3 diodes
xp3 tp3 g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.11 l=1.25 ad=1.482 as=1.482 pd=10.8 ps=10.8
xpc3 vx pg3 tp3 vdd sky130_fd_pr__pfet_01v8_lvt w=16.352 l=2 ad=4.742 as=4.742 pd=33.28 ps=33.28
xn3 tn3 g3n vss vss sky130_fd_pr__nfet_01v8 w=4.088 l=1 ad=1.186 as=1.186 pd=8.756 ps=8.756
xnc3 vx ng3 tn3 vss sky130_fd_pr__nfet_01v8 w=4.088 l=1 ad=1.186 as=1.186 pd=8.756 ps=8.756
* bit 3 cascode gate switches
xin3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn3 ncas b3 ng3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp3 ncas bb3 ng3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgno3 ng3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3 pcas b3 pg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpp3 pcas bb3 pg3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpo3 pg3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwg3 ng3 vss 2f
cwp3 pg3 vss 2f

* bit 4, 2.044 units against the 3 units of the stage-3 diodes
xp4a tp4 g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.11 l=1.25 ad=1.482 as=1.482 pd=10.8 ps=10.8
xpc4a vx pg4 tp4 vdd sky130_fd_pr__pfet_01v8_lvt w=16.352 l=2 ad=4.742 as=4.742 pd=33.28 ps=33.28
xn4a tn4 g3n vss vss sky130_fd_pr__nfet_01v8 w=4.088 l=1 ad=1.186 as=1.186 pd=8.756 ps=8.756
xnc4a vx ng4 tn4 vss sky130_fd_pr__nfet_01v8 w=4.088 l=1 ad=1.186 as=1.186 pd=8.756 ps=8.756
xp4b tp4 g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.11 l=1.25 ad=1.482 as=1.482 pd=10.8 ps=10.8
xpc4b vx pg4 tp4 vdd sky130_fd_pr__pfet_01v8_lvt w=16.352 l=2 ad=4.742 as=4.742 pd=33.28 ps=33.28
xn4b tn4 g3n vss vss sky130_fd_pr__nfet_01v8 w=4.088 l=1 ad=1.186 as=1.186 pd=8.756 ps=8.756
xnc4b vx ng4 tn4 vss sky130_fd_pr__nfet_01v8 w=4.088 l=1 ad=1.186 as=1.186 pd=8.756 ps=8.756
* bit 4 cascode gate switches
xin4 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn4 ncas b4 ng4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp4 ncas bb4 ng4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgno4 ng4 bb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp4 pcas b4 pg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpp4 pcas bb4 pg4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpo4 pg4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwg4 ng4 vss 2f
cwp4 pg4 vss 2f

* wire load
cwx vx vss 30f
.ends
