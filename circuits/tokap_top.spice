* Tokap top level

* Wiring only. The calibration logic sits outside this cell: its outputs arrive on the
* l_ pins and are buffered here by kit cells, and its clock leaves on gclk.
* vddc feeds the calibration blocks and the kit cells, so that their idle current can be
* told apart from the core's; both pins join the same rail in the chip.

.subckt tokap_top vdd vddc vss iref clk en vrst vthr cp vctrl done trim0 trim1 trim2 trim3 trim4
+ gclk cmp l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_cal l_hold l_rst l_az l_steer l_strobe
+ l_iso l_done cmpx l_ofs0 l_ofs1 l_ofs2 l_ofs3 l_ofs4 l_ofs5 l_ofsh l_copy l_clearx l_strobex

* bias
xbias vdd vss iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias

* multiplier core and trim; vok to t and vo to a are joined here
xcmul vdd vss t a a vx vcm vhold nbias pbias ncas pcas g3n g3p hold tokap_cmul
xtrim vdd vss vx g3n g3p ncas pcas b0 b1 b2 b3 b4 tokap_trim
* the copier has its own enable, since the ramp stays on through the offset search
xaz vddc vss vx t nbias pbias az copy tokap_az

* static offset correction, on the core rail because it stays on once done
xodac vdd vss vx nbias pbias ncas os om0 om1 om2 om3 om4 oh cal tokap_odac

* calibration blocks and filter
xramp vddc vss rbias cal steer t tokap_ramp
xcomp vddc vss t vthr strobe q tokap_comp
xocomp vddc vss vx vthr strobex clearx qx tokap_ocomp
xlf vdd vss cp vctrl t vrst iso rst tokap_lf

* clock gate, stopped once done
xgate l_done vss vss vddc vddc gate sky130_fd_sc_hd__inv_1
xcg clk gate vss vss vddc vddc gclk sky130_fd_sc_hd__dlclkp_1

* logic output buffers
xbt0 l_trim0 vss vss vddc vddc b0 sky130_fd_sc_hd__buf_2
xbt1 l_trim1 vss vss vddc vddc b1 sky130_fd_sc_hd__buf_2
xbt2 l_trim2 vss vss vddc vddc b2 sky130_fd_sc_hd__buf_2
xbt3 l_trim3 vss vss vddc vddc b3 sky130_fd_sc_hd__buf_2
xbt4 l_trim4 vss vss vddc vddc b4 sky130_fd_sc_hd__buf_2
xbcal l_cal vss vss vddc vddc cal sky130_fd_sc_hd__buf_2
xbcopy l_copy vss vss vddc vddc copy sky130_fd_sc_hd__buf_2
xbhold l_hold vss vss vddc vddc hold sky130_fd_sc_hd__buf_2
xbrst l_rst vss vss vddc vddc rst sky130_fd_sc_hd__buf_2
xbaz l_az vss vss vddc vddc az sky130_fd_sc_hd__buf_2
xbsteer l_steer vss vss vddc vddc steer sky130_fd_sc_hd__buf_2
xbstrobe l_strobe vss vss vddc vddc strobe sky130_fd_sc_hd__buf_2
xbiso l_iso vss vss vddc vddc iso sky130_fd_sc_hd__buf_2
xbdone l_done vss vss vddc vddc done sky130_fd_sc_hd__buf_2
xbcmp q vss vss vddc vddc cmp sky130_fd_sc_hd__buf_1
xbstrobex l_strobex vss vss vddc vddc strobex sky130_fd_sc_hd__buf_2
xbclearx l_clearx vss vss vddc vddc clearx sky130_fd_sc_hd__buf_1
xbcmpx qx vss vss vddc vddc cmpx sky130_fd_sc_hd__buf_1

* offset code buffers
xbo0 l_ofs0 vss vss vddc vddc om0 sky130_fd_sc_hd__buf_1
xbo1 l_ofs1 vss vss vddc vddc om1 sky130_fd_sc_hd__buf_1
xbo2 l_ofs2 vss vss vddc vddc om2 sky130_fd_sc_hd__buf_1
xbo3 l_ofs3 vss vss vddc vddc om3 sky130_fd_sc_hd__buf_1
xbo4 l_ofs4 vss vss vddc vddc om4 sky130_fd_sc_hd__buf_1
xbos l_ofs5 vss vss vddc vddc os sky130_fd_sc_hd__buf_1
xboh l_ofsh vss vss vddc vddc oh sky130_fd_sc_hd__buf_1

* readback
xrt0 b0 vss vss vddc vddc trim0 sky130_fd_sc_hd__buf_1
xrt1 b1 vss vss vddc vddc trim1 sky130_fd_sc_hd__buf_1
xrt2 b2 vss vss vddc vddc trim2 sky130_fd_sc_hd__buf_1
xrt3 b3 vss vss vddc vddc trim3 sky130_fd_sc_hd__buf_1
xrt4 b4 vss vss vddc vddc trim4 sky130_fd_sc_hd__buf_1

* wire loads of the control nets
cwcal cal vss 20f
cwsteer steer vss 20f
cwrst rst vss 20f
cwaz az vss 20f
cwstrobe strobe vss 20f
cwstrobex strobex vss 20f
cwcopy copy vss 20f
cwclearx clearx vss 10f
.ends
