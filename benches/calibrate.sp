Tokap calibrate bench: whole circuit from a supply ramp to done, then Ceq at 10 kHz

.include $ROOT/circuits/tokap_top.spice

* One transient on one sample: power-up, calibration, idle, and then Ceq at 10 kHz.
* For Ceq the bench closes the reset switch (its own access to t), holds cp stiff, and
* drives a 10 kHz sine at vrst; Y = I/V at t, less the real branch through R. It does so
* with the code found, then with codes 15 and 16 forced, for the untrimmed figure.
* The devices are silent in a transient, so the noise that the copier freezes at the end
* of each auto-zero is added as an estimate: one gaussian draw a trial, of sigma_f_na rms
* (set by the bench's .noise step in the same state and sample), held from the copier's
* sample to the strobe and injected at vx while t is free. The calibrated figures include it.

* supply ramp, with separate ammeters for the core and the calibration domain
vsup sup 0 pwl(0 0 0.2u 0 1.2u {vdd})
rsup sup rail 0.2
crail rail 0 10n
vcore rail vdd_core 0
vcal rail vdd_cal 0

* reference current, from the core rail
iiref vdd_core iref 10u

* 10 MHz clock through the kit's gate cell wherever the logic's outputs or a comparator
* switch: from 1.4 us (six edges before en) through the first trial's settle step, around
* each copier sample (az falls at 4.7 us and every 7.2 us after), around each strobe with
* the next trial's hold and settle steps (strobes at 10.2 us and every 7.2 us after), and
* from the last strobe through the offset search and the idle window. Each analog edge
* costs about 20 time points, so through the quiet cycles between, the logic takes a
* digital clock instead.
vclk1 clk1 0 pulse(0 {vdd} 1.4u 1n 1n 49n 100n 22)
vclk2 clk2 clk1 pulse(0 {vdd} 4.5u 1n 1n 49n 100n 4)
vclk3 clk3 clk2 pulse(0 {vdd} 10.1u 1n 1n 49n 100n 7)
vclk4 clk4 clk3 pulse(0 {vdd} 11.7u 1n 1n 49n 100n 4)
vclk5 clk5 clk4 pulse(0 {vdd} 17.3u 1n 1n 49n 100n 7)
vclk6 clk6 clk5 pulse(0 {vdd} 18.9u 1n 1n 49n 100n 4)
vclk7 clk7 clk6 pulse(0 {vdd} 24.5u 1n 1n 49n 100n 7)
vclk8 clk8 clk7 pulse(0 {vdd} 26.1u 1n 1n 49n 100n 4)
vclk9 clk9 clk8 pulse(0 {vdd} 31.7u 1n 1n 49n 100n 7)
vclk10 clk10 clk9 pulse(0 {vdd} 33.3u 1n 1n 49n 100n 4)
vclk11 clk_src clk10 pulse(0 {vdd} 38.9u 1n 1n 49n 100n 47)
rclk clk_src clk 100
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* digital clock in phase with the analog one, let through only while the analog clock
* is stopped low; the gate's delays match those of the gate cell and the bridge
* A step that the analog solver rejects after the logic has taken an edge replays the
* digital inputs since the step's start, so the logic sees a second edge if the replay
* reaches back past the clock's last fall. The bench therefore fails a run whose logic
* ran more than 50 ns ahead, and checks every step's length in cycles.
vosc osc_control 0 1
aosc osc_control d_osc clock_digital
.model clock_digital d_osc cntl_array=[0 1] freq_array=[10meg 10meg] duty_cycle=0.5
+ init_phase=180 rise_delay=1p fall_delay=1p
vosc_on osc_window 0 pwl(0 0 3.57u 0 3.571u {vdd}
+ 4.47u {vdd} 4.471u 0 4.87u 0 4.871u {vdd} 10.07u {vdd} 10.071u 0 10.77u 0 10.771u {vdd}
+ 11.67u {vdd} 11.671u 0 12.07u 0 12.071u {vdd} 17.27u {vdd} 17.271u 0 17.97u 0 17.971u {vdd}
+ 18.87u {vdd} 18.871u 0 19.27u 0 19.271u {vdd} 24.47u {vdd} 24.471u 0 25.17u 0 25.171u {vdd}
+ 26.07u {vdd} 26.071u 0 26.47u 0 26.471u {vdd} 31.67u {vdd} 31.671u 0 32.37u 0 32.371u {vdd}
+ 33.27u {vdd} 33.271u 0 33.67u 0 33.671u {vdd} 38.87u {vdd} 38.871u 0)
aoscw [osc_window] [d_osc_window] bridge_in
aoscg [d_osc d_osc_window] d_osc_gated clock_and
.model clock_and d_and rise_delay=0.72n fall_delay=0.84n
aclk [d_gclk d_osc_gated] d_clk clock_or
.model clock_or d_or rise_delay=1p fall_delay=1p

* enable after the supply, logic reset released before it
ven en_src 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_src en 100
vrstn rstn_src 0 pwl(0 0 1.5u 0 1.502u {vdd})
rrstn rstn_src rstn 100
crstn rstn 0 5f

* reset level, moved to the idle level of t and given a 20 mV sine for the Ceq sweep;
* the vrst ammeter sits at the pin
vvrst vrst_dc 0 pwl(0 0.6 46u 0.6 47u 0.85)
vsine vrst_src vrst_dc sin(0 20m 10k 50u)
rvrst vrst_src vrst_dec 20
cvrst vrst_dec 0 1n
vamr vrst_dec vrst 0
vvthr vthr_src 0 0.937
rvthr vthr_src vthr 1k
cvthr vthr 0 10p

* charge pump held at its DC level, stiff so that C2 drops out of the Ceq sweep;
* its ammeter and the vrst one together see the DC current into t once done
vcp cp_src 0 0.85
rcpin cp_src cp_am 10
vamcp cp_am cp 0
cvco vctrl 0 50f

* device under test
xtop vdd_core vdd_cal 0 iref clk en vrst vthr cp vctrl done trim0 trim1 trim2 trim3 trim4
+ gclk cmp l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_cal l_hold l_rst l_az l_steer l_strobe
+ l_iso l_done cmpx l_ofs0 l_ofs1 l_ofs2 l_ofs3 l_ofs4 l_ofs5 l_ofsh l_copy l_clearx l_strobex
+ tokap_top

* calibration logic in Icarus through bridges with set delays
aadc [gclk rstn en cmp cmpx] [d_gclk d_rstn d_en d_cmp d_cmpx] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
alogic [d_clk d_rstn d_en d_cmp d_cmpx]
+ [d_t4 d_t3 d_t2 d_t1 d_t0 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_oh d_cal d_copy d_hold d_rst d_az
+ d_steer d_strobe d_clearx d_strobex d_iso d_done] tokap_cal
.model tokap_cal d_cosim simulation="ivlng" sim_args=["./tokap_cal"]
adac [d_t4 d_t3 d_t2 d_t1 d_t0 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_oh d_cal d_copy d_hold d_rst d_az
+ d_steer d_strobe d_clearx d_strobex d_iso d_done]
+ [g_t4 g_t3 g_t2 g_t1 g_t0 g_o5 g_o4 g_o3 g_o2 g_o1 g_o0 g_oh g_cal g_copy g_hold g_rst g_az
+ g_steer g_strobe g_clearx g_strobex g_iso g_done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n

* logic outputs, or the fixed levels forced for the Ceq sweep after done
.subckt pick from to force level
sl from to force 0 bench_switch_open
sf level to force 0 bench_switch
.ends
.model bench_switch_open sw vt=0.5 vh=0.1 ron=1e12 roff=1

* forced levels: rst from 47 us, code 15 from 160 us, code 16 from 280 us
vforce_rst force_rst 0 pwl(0 0 47u 0 47.01u 1)
vforce_code force_code 0 pwl(0 0 160u 0 160.01u 1)
vhigh high 0 {vdd}
vcode_hi code_hi 0 pwl(0 0 280u 0 280.01u {vdd})
vcode_lo code_lo 0 pwl(0 {vdd} 280u {vdd} 280.01u 0)
xp4 g_t4 l_trim4 force_code code_hi pick
xp3 g_t3 l_trim3 force_code code_lo pick
xp2 g_t2 l_trim2 force_code code_lo pick
xp1 g_t1 l_trim1 force_code code_lo pick
xp0 g_t0 l_trim0 force_code code_lo pick
rpcal g_cal l_cal 1
rpcopy g_copy l_copy 1
rphold g_hold l_hold 1
xprst g_rst l_rst force_rst high pick
rpaz g_az l_az 1
rpsteer g_steer l_steer 1
rpstrobe g_strobe l_strobe 1
rpstrobex g_strobex l_strobex 1
rpclearx g_clearx l_clearx 1
rpo5 g_o5 l_ofs5 1
rpo4 g_o4 l_ofs4 1
rpo3 g_o3 l_ofs3 1
rpo2 g_o2 l_ofs2 1
rpo1 g_o1 l_ofs1 1
rpo0 g_o0 l_ofs0 1
rpoh g_oh l_ofsh 1
rpiso g_iso l_iso 1
rpdone g_done l_done 1

* readback loads
cdone done 0 20f
ct0 trim0 0 20f
ct1 trim1 0 20f
ct2 trim2 0 20f
ct3 trim3 0 20f
ct4 trim4 0 20f

* replicas of one unit of each half of the last stage, on the labelled gates g3n and g3p,
* fed from the bench so that their current counts in no supply; a unit's current against
* its value before the ramp is the class-A margin, without naming a device inside the core.
* Their sizes must follow the last stage's unit.
ereg3n rep_gn 0 xtop.g3n 0 1
ereg3p rep_gp 0 xtop.g3p 0 1
erepvdd rep_vdd 0 vdd_core 0 1
erepdp rep_dp 0 vdd_core 0 {1-0.35/vdd}
vrepdn rep_dn 0 0.35
vamrn rep_dn rep_dn_am 0
xrepn rep_dn_am rep_gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vamrp rep_dp_am rep_dp 0
xrepp rep_dp_am rep_gp rep_vdd rep_vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* frozen-noise estimate, outside every cell: one draw a trial (draw1 to draw5, in units of
* sigma, from the bench), held from the copier's sample to the strobe. It is injected at vx
* only once t is free (rst falling while copy is high), because in the reconnect cycle it
* would flow into vrst and be read as the copier's residual. The draws change 0.8 us after
* each strobe, in the gap before the next sample, and end after the last.
ainvrst d_rst d_rst_n bench_inverter
.model bench_inverter d_inverter rise_delay=1p fall_delay=1p
afrozen d_copy d_rst_n NULL d_strobe d_frozen NULL frozen_window
.model frozen_window d_dff clk_delay=2n reset_delay=1n ic=0
afrozenb [d_frozen] [frozen_on] frozen_bridge
.model frozen_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
vdraw draw 0 pwl(0 0 3.8u 0 3.801u {draw1} 11u {draw1} 11.001u {draw2} 18.2u {draw2}
+ 18.201u {draw3} 25.4u {draw3} 25.401u {draw4} 32.6u {draw4} 32.601u {draw5} 39.8u {draw5}
+ 39.801u 0)
bfrozen 0 frozen i = {sigma_f_na*1e-9}*v(draw)*v(frozen_on)
vamfrozen frozen xtop.vx 0

.options klu

.control
save v(en) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vctrl) v(xtop.t) v(xtop.a)
+ v(xtop.vcm) v(xtop.steer) v(xtop.az) v(xtop.strobe) v(xtop.rst) v(xtop.hold)
+ v(l_ofs0) v(l_ofs1) v(l_ofs2) v(l_ofs3) v(l_ofs4) v(l_ofs5) v(xtop.vx) v(xtop.strobex)
+ i(vcore) i(vcal) i(vamr) i(vamcp) i(vamrn) i(vamrp)
save v(iref) v(xtop.pbias) v(l_cal) v(clk) v(cmp) v(xtop.nbias) v(draw) v(frozen_on) v(vthr) v(xtop.rst) i(vamfrozen)
tran 200n 400u

* write the calibration transient for the datasheet
set wr_vecnames
set wr_singlescale
wrdata calibrate_wave.txt v(en) v(done) v(xtop.t) v(xtop.steer) v(xtop.strobe)

* half-supply level for edges
let vhalf = 0.5*v(en)[length(v(en))-1]

* time to done
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
let tcal_us = (t_done - t_en)*1e6
echo "tcal_us = $&tcal_us"

* code kept, on the readback pins once done
meas tran v_b0 find v(trim0) at=45u
meas tran v_b1 find v(trim1) at=45u
meas tran v_b2 find v(trim2) at=45u
meas tran v_b3 find v(trim3) at=45u
meas tran v_b4 find v(trim4) at=45u
let bit0 = v_b0 gt vhalf
let bit1 = v_b1 gt vhalf
let bit2 = v_b2 gt vhalf
let bit3 = v_b3 gt vhalf
let bit4 = v_b4 gt vhalf
let code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4
echo "code = $&code"

* code found by the search, before the C2 table moves it: bits 4 to 1 as the trim lines
* stand in the last trial, whose trial bit holds bit 0 high, and bit 0 as the comparator
* decides at the last strobe
meas tran t_strobe_last when v(xtop.strobe)=$&vhalf rise=5
meas tran t_strobe_end when v(xtop.strobe)=$&vhalf fall=5
let t_decided = t_strobe_end - 5n
meas tran v_cmp_last find v(cmp) at=$&t_decided
meas tran v_f1 find v(trim1) at=t_strobe_last
meas tran v_f2 find v(trim2) at=t_strobe_last
meas tran v_f3 find v(trim3) at=t_strobe_last
meas tran v_f4 find v(trim4) at=t_strobe_last
meas tran v_f0 find v(trim0) at=t_strobe_last
if v_f0 lt vhalf
  echo "error: the trial bit is low in the last trial"
end
let code_found = (v_cmp_last gt vhalf) + 2*(v_f1 gt vhalf) + 4*(v_f2 gt vhalf)
let code_found = code_found + 8*(v_f3 gt vhalf) + 16*(v_f4 gt vhalf)
echo "code_found = $&code_found"

* offset code found, positive where the correction sources current into vx
let odac_mag = 0
let weight = 1
foreach line l_ofs0 l_ofs1 l_ofs2 l_ofs3 l_ofs4
  meas tran v_ofs find v($line) at=45u
  if v_ofs gt vhalf
    let odac_mag = odac_mag + weight
  end
  let weight = 2*weight
end
meas tran v_os find v(l_ofs5) at=45u
let odac_code = -odac_mag
if v_os gt vhalf
  let odac_code = odac_mag
end
echo "odac_code = $&odac_code"

* idle currents over ten clock cycles from 1.5 us after done, with the clock still running
let t_idle0 = t_done + 1.5u
let t_idle1 = t_done + 2.5u
meas tran t_clk_end when v(clk)=$&vhalf fall=last
if t_idle1 gt t_clk_end
  echo "error: the idle window ends after the clock's last edge"
end
meas tran i_core avg i(vcore) from=$&t_idle0 to=$&t_idle1
meas tran i_cal avg i(vcal) from=$&t_idle0 to=$&t_idle1
let idd_idle_ua = (i_core + i_cal)*1e6
let ical_idle_ua = i_cal*1e6
echo "idd_idle_ua = $&idd_idle_ua"
echo "ical_idle_ua = $&ical_idle_ua"

* last trial: timing from its strobe
meas tran t_strobe5 when v(xtop.strobe)=$&vhalf rise=5
meas tran t_steer5 when v(xtop.steer)=$&vhalf fall=5
meas tran t_az5 when v(xtop.az)=$&vhalf fall=5
meas tran t_rst5 when v(xtop.rst)=$&vhalf fall=5
meas tran t_steer_on5 when v(xtop.steer)=$&vhalf rise=5

* t just before and after the ramp stops, and at the strobe
let t_before = t_steer5 - 2n
let t_after = t_steer5 + 150n
meas tran t_ramp_end_v find v(xtop.t) at=$&t_before
meas tran t_stopped_v find v(xtop.t) at=$&t_after
meas tran t_strobe_v find v(xtop.t) at=t_strobe5
echo "t_ramp_end_v = $&t_ramp_end_v"
echo "t_stopped_v = $&t_stopped_v"
echo "t_strobe_v = $&t_strobe_v"

* residual offset after auto-zero: reset-pin current in the reconnect cycle
let t_rc0 = t_az5 + 20n
let t_rc1 = t_rst5 - 5n
meas tran i_resid avg i(vamr) from=$&t_rc0 to=$&t_rc1
let resid_offset_na = i_resid*1e9
echo "resid_offset_na = $&resid_offset_na"
let resid_offset_abs_na = abs(resid_offset_na)
echo "resid_offset_abs_na = $&resid_offset_abs_na"

* a's release current at vx when the copier samples, 27 C da/dt over the last
* auto-zero cycle, the first trial's and the worst of the five trials
* The window ends 2 ns before az's edge, since the edge itself kicks a by about 0.5 mV
* as the copier lets go, which is no part of a's settling.
let a_release_na = 0
let trial = 1
while trial le 5
  meas tran t_azk when v(xtop.az)=$&vhalf fall=$&trial
  let t_azk1 = t_azk - 2n
  let t_azk0 = t_azk1 - 100n
  meas tran a_k1 find v(xtop.a) at=$&t_azk1
  meas tran a_k0 find v(xtop.a) at=$&t_azk0
  let release_k = 27*15p*(a_k1 - a_k0)/100n*1e9
  if trial eq 1
    let a_release_first_na = release_k
  end
  if abs(release_k) gt abs(a_release_na)
    let a_release_na = release_k
  end
  let trial = trial + 1
end
echo "a_release_first_na = $&a_release_first_na"
echo "a_release_na = $&a_release_na"

* vcm and nbias at the first trial's sample against the last's, and their drift over
* the 100 ns before it
meas tran t_az1 when v(xtop.az)=$&vhalf fall=1
let t_az10 = t_az1 - 102n
meas tran vcm_az1 find v(xtop.vcm) at=t_az1
meas tran vcm_az5 find v(xtop.vcm) at=t_az5
meas tran vcm_az10 find v(xtop.vcm) at=$&t_az10
meas tran nbias_az1 find v(xtop.nbias) at=t_az1
meas tran nbias_az5 find v(xtop.nbias) at=t_az5
meas tran nbias_az10 find v(xtop.nbias) at=$&t_az10
let vcm_first_mv = (vcm_az1 - vcm_az5)*1e3
let nbias_first_mv = (nbias_az1 - nbias_az5)*1e3
let vcm_slew_first_mv = (vcm_az1 - vcm_az10)*1e3
let nbias_slew_first_mv = (nbias_az1 - nbias_az10)*1e3
echo "vcm_first_mv = $&vcm_first_mv"
echo "nbias_first_mv = $&nbias_first_mv"
echo "vcm_slew_first_mv = $&vcm_slew_first_mv"
echo "nbias_slew_first_mv = $&nbias_slew_first_mv"

* cycles the logic counted in each step: en to the first copier sample, each sample to
* its strobe, each strobe to the next sample, and en to done
meas tran t_az1 when v(xtop.az)=$&vhalf fall=1
let count_error = abs((t_az1 - t_en)/100n - 27)
let trial = 1
while trial le 5
  meas tran t_azk when v(xtop.az)=$&vhalf fall=$&trial
  meas tran t_sk when v(xtop.strobe)=$&vhalf rise=$&trial
  let deviation = abs((t_sk - t_azk)/100n - 55)
  if trial lt 5
    let next = trial + 1
    meas tran t_an when v(xtop.az)=$&vhalf fall=$&next
    if abs((t_an - t_sk)/100n - 17) gt deviation
      let deviation = abs((t_an - t_sk)/100n - 17)
    end
  end
  if deviation gt count_error
    let count_error = deviation
  end
  let trial = trial + 1
end
if abs(tcal_us*10 - 389) gt count_error
  let count_error = abs(tcal_us*10 - 389)
end
echo "count_error_cycles = $&count_error"
if count_error gt 0.05
  echo "error: a step of the search took $&count_error cycles more or less than the logic counts"
end

* frozen-noise draws, the same from before the copier's sample to the strobe, injected
* from the ramp's start and never in the reconnect cycle; a decision moved where the
* draw's charge on Ctot (about 460 pF) crossed vthr
meas tran vthr_v avg v(vthr) from=2u to=40u
let moved = 0
let trial = 1
while trial le 5
  meas tran t_azk when v(xtop.az)=$&vhalf fall=$&trial
  meas tran t_rstk when v(xtop.rst)=$&vhalf fall=$&trial
  meas tran t_sk when v(xtop.strobe)=$&vhalf rise=$&trial
  let t_in = t_azk - 10n
  let t_out = t_sk - 10n
  meas tran draw_in find v(draw) at=$&t_in
  meas tran draw_out find v(draw) at=$&t_out
  meas tran on_k find v(frozen_on) at=$&t_out
  let t_reconnect = t_azk + 50n
  meas tran on_reconnect find v(frozen_on) at=$&t_reconnect
  if on_reconnect gt 0.01
    echo "error: the frozen-noise window was open in the reconnect cycle of trial $&trial"
  end
  if abs(draw_in - draw_out) gt 1e-9
    echo "error: the frozen-noise draw changed inside trial $&trial"
  end
  if on_k lt 0.99
    echo "error: the frozen-noise window was shut at the strobe of trial $&trial"
  end
  meas tran i_frozen find i(vamfrozen) at=$&t_out
  let frozen_draw_na = i_frozen*1e9
  echo "frozen_draw_na = $&frozen_draw_na"
  meas tran t_sv find v(xtop.t) at=t_sk
  let shift = frozen_draw_na*1e-9*(t_sk - t_rstk)/460p
  let margin = t_sv - vthr_v
  if margin*(margin - shift) lt 0
    let moved = moved + 1
  end
  let trial = trial + 1
end
echo "noise_moved_decisions = $&moved"
meas tran on_done find v(frozen_on) at=45u
if on_done gt 0.01
  echo "error: the frozen-noise window is open after done"
end

* a against vcm at the copier's sample instant, and vcm's droop over the trials
meas tran a_at_az find v(xtop.a) at=t_az5
meas tran vcm_at_az find v(xtop.vcm) at=t_az5
let a_resid_mv = (a_at_az - vcm_at_az)*1e3
echo "a_resid_mv = $&a_resid_mv"
let t_first = t_en + 1u
meas tran vcm_start find v(xtop.vcm) at=$&t_first
meas tran vcm_min min v(xtop.vcm) from=$&t_first to=t_done
let vcm_droop_mv = (vcm_start - vcm_min)*1e3
echo "vcm_droop_mv = $&vcm_droop_mv"

* kick of cal's rise on iref and pbias, against their levels at the last strobe
meas tran t_cal when v(l_cal)=$&vhalf rise=1
let t_kick = t_cal + 2u
meas tran iref_max max v(iref) from=t_cal to=$&t_kick
meas tran pbias_min min v(xtop.pbias) from=t_cal to=$&t_kick
meas tran iref_end find v(iref) at=t_strobe5
meas tran pbias_end find v(xtop.pbias) at=t_strobe5
let iref_kick_mv = (iref_max - iref_end)*1e3
let pbias_kick_mv = (pbias_end - pbias_min)*1e3
echo "iref_kick_mv = $&iref_kick_mv"
echo "pbias_kick_mv = $&pbias_kick_mv"

* class-A margin of the last stage over the last ramp
let t_rq = t_steer_on5 - 20n
meas tran ip_bias find i(vamrp) at=$&t_rq
meas tran in_bias find i(vamrn) at=$&t_rq
meas tran ip_min min i(vamrp) from=t_steer_on5 to=t_steer5
meas tran in_min min i(vamrn) from=t_steer_on5 to=t_steer5
let margin_p = 100*abs(ip_min/ip_bias)
let margin_n = 100*abs(in_min/in_bias)
let class_a_margin_pct = margin_p
if margin_n lt margin_p
  let class_a_margin_pct = margin_n
end
echo "class_a_margin_pct = $&class_a_margin_pct"

* DC current into t once done, with t held at the reset pin and cp at its level,
* before the Ceq sine starts
meas tran i_rst_done avg i(vamr) from=49.2u to=49.9u
meas tran i_cp_done avg i(vamcp) from=49.2u to=49.9u
let idc_done_ua = -(i_rst_done + i_cp_done)*1e6
let idc_done_abs_ua = abs(idc_done_ua)
echo "idc_done_ua = $&idc_done_ua"
echo "idc_done_abs_ua = $&idc_done_abs_ua"

* Ceq at 10 kHz over one period of each segment, means removed before the products
let omega = 2*pi*1e4
let seg = 0
let ceq_found = 0
let ceq_15 = 0
let ceq_16 = 0
while seg lt 3
  let t0 = 60u + seg*120u
  let t1 = t0 + 100u
  meas tran v_mean avg v(xtop.t) from=$&t0 to=$&t1
  meas tran i_mean avg i(vamr) from=$&t0 to=$&t1
  let vs = (v(xtop.t) - v_mean)*sin(omega*time)
  let vc = (v(xtop.t) - v_mean)*cos(omega*time)
  let is = (i(vamr) - i_mean)*sin(omega*time)
  let ic = (i(vamr) - i_mean)*cos(omega*time)
  meas tran a_v integ vs from=$&t0 to=$&t1
  meas tran b_v integ vc from=$&t0 to=$&t1
  meas tran a_i integ is from=$&t0 to=$&t1
  meas tran b_i integ ic from=$&t0 to=$&t1
  let cx = (b_i*a_v - a_i*b_v)/(a_v^2 + b_v^2)/omega*1e12
  if seg eq 0
    let ceq_found = cx
  end
  if seg eq 1
    let ceq_15 = cx
  end
  if seg eq 2
    let ceq_16 = cx
  end
  let seg = seg + 1
end

let ceq_err_signed_pct = 100*(ceq_found/420 - 1)
let ceq_err_pct = abs(ceq_err_signed_pct)
let ceq_untrim_pct = 100*((ceq_15 + ceq_16)/2/420 - 1)
echo "ceq_10khz_pf = $&ceq_found"
echo "ceq_err_signed_pct = $&ceq_err_signed_pct"
echo "ceq_err_pct = $&ceq_err_pct"
echo "ceq_untrim_pct = $&ceq_untrim_pct"
.endc
.end
