Tokap offset search bench: the last trial, the offset search and the current into t once done

.param code=12

.include $ROOT/circuits/tokap_top.spice

* The logic in d_cosim runs its first four trials on a 2 ns clock while its outputs are held
* at the start levels, then pauses in the last cycle of trial 4. From 3 us the 10 MHz clock
* takes it through the last trial, the search and done with every output live, so the analog
* sees exactly one trial and the search as in the whole circuit, at the code set here.

* supply ramp, with separate ammeters for the core and the calibration domain
vsup sup 0 pwl(0 0 0.2u 0 1.2u {vdd})
rsup sup rail 0.2
crail rail 0 10n
vcore rail vdd_core 0
vcal rail vdd_cal 0

* reference current, from the core rail
iiref vdd_core iref 10u

* logic clock: 297 fast edges, then 10 MHz from 3 us
* Edge 298 enters the hold step of trial 5, so the logic's fifth trial lines up with the
* analog's only one.
vclkf clkf_src 0 pulse(0 {vdd} 1.6u 0.1n 0.1n 0.9n 2n 297)
vclks clk_src clkf_src pulse(0 {vdd} 3u 1n 1n 49n 100n 140)
rclk clk_src lclk 100
cclk lclk 0 5f

* enable after the supply, logic reset released before it
ven en_src 0 pwl(0 0 1.5u 0 1.502u {vdd})
ren en_src en 100
vrstn rstn_src 0 pwl(0 0 1.4u 0 1.402u {vdd})
rrstn rstn_src rstn 100
crstn rstn 0 5f

* reset level, moved to the idle level of t once done; the vrst ammeter sits at the pin
vvrst vrst_src 0 pwl(0 0.6 13u 0.6 14u 0.85)
rvrst vrst_src vrst_dec 20
cvrst vrst_dec 0 1n
vamr vrst_dec vrst 0
vvthr vthr_src 0 0.937
rvthr vthr_src vthr 1k
cvthr vthr 0 10p

* charge pump held at its DC level; with the vrst ammeter it sees the DC current into t
vcp cp_src 0 0.85
rcpin cp_src cp_am 10
vamcp cp_am cp 0
cvco vctrl 0 50f

* device under test, with the kit clock gate left idle
vgclk clk_gate 0 0
xtop vdd_core vdd_cal 0 iref clk_gate en vrst vthr cp vctrl done trim0 trim1 trim2 trim3 trim4
+ gclk cmp l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_cal l_hold l_rst l_az l_steer l_strobe
+ l_iso l_done cmpx l_ofs0 l_ofs1 l_ofs2 l_ofs3 l_ofs4 l_ofs5 l_ofsh l_copy l_clearx l_strobex
+ tokap_top

* calibration logic in Icarus through bridges with set delays; the trim comparator is unused
vcmp0 cmp_low 0 0
aadc [lclk rstn en cmp_low cmpx] [d_clk d_rstn d_en d_cmp d_cmpx] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
alogic [d_clk d_rstn d_en d_cmp d_cmpx]
+ [d_t4 d_t3 d_t2 d_t1 d_t0 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_oh d_cal d_copy d_hold d_rst d_az
+ d_steer d_strobe d_clearx d_strobex d_iso d_done] tokap_cal
.model tokap_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tokap_cal"]
adac [d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_oh d_cal d_copy d_hold d_rst d_az
+ d_steer d_strobe d_clearx d_strobex d_iso d_done]
+ [g_o5 g_o4 g_o3 g_o2 g_o1 g_o0 g_oh g_cal g_copy g_hold g_rst g_az
+ g_steer g_strobe g_clearx g_strobex g_iso g_done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n

* logic outputs, or the levels that the bench forces
.subckt pick from to force level
sl from to force 0 bench_switch_open
sf level to force 0 bench_switch
.ends
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model bench_switch_open sw vt=0.5 vh=0.1 ron=1e12 roff=1

* start levels until the hold step of trial 5 is under way, rst again once done
vforce_start force_start 0 pwl(0 1 3.05u 1 3.06u 0)
vforce_rst force_rst 0 pwl(0 1 3.05u 1 3.06u 0 14u 0 14.01u 1)
vforce_code force_code 0 pwl(0 0 17u 0 17.01u 1)
vhigh high 0 {vdd}
vlow low 0 0
xpcal g_cal l_cal force_start high pick
xpcopy g_copy l_copy force_start high pick
xphold g_hold l_hold force_start high pick
xprst g_rst l_rst force_rst high pick
xpiso g_iso l_iso force_start high pick
xpaz g_az l_az force_start low pick
xpsteer g_steer l_steer force_start low pick
xpstrobe g_strobe l_strobe force_start low pick
xpstrobex g_strobex l_strobex force_start low pick
xpclearx g_clearx l_clearx force_start low pick
xpdone g_done l_done force_start low pick
xpoh g_oh l_ofsh force_start low pick
xpo5 g_o5 l_ofs5 force_start low pick

* magnitude bits, cleared from 17 us for the chain's own offset with the sign's array powered
vforce_mag force_mag 0 pwl(0 1 3.05u 1 3.06u 0 17u 0 17.01u 1)
xpo4 g_o4 l_ofs4 force_mag low pick
xpo3 g_o3 l_ofs3 force_mag low pick
xpo2 g_o2 l_ofs2 force_mag low pick
xpo1 g_o1 l_ofs1 force_mag low pick
xpo0 g_o0 l_ofs0 force_mag low pick

* trim code from the parameter
vb0 l_trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 l_trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 l_trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 l_trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 l_trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* readback loads
cdone done 0 20f
ct0 trim0 0 20f
ct1 trim1 0 20f
ct2 trim2 0 20f
ct3 trim3 0 20f
ct4 trim4 0 20f

.options klu

.control
save v(done) v(xtop.t) v(xtop.a) v(xtop.vcm) v(xtop.vx) v(xtop.xocomp.ref) v(xtop.strobex)
+ v(xtop.clearx) v(xtop.copy) v(xtop.strobe) v(l_ofs0) v(l_ofs1) v(l_ofs2) v(l_ofs3) v(l_ofs4)
+ v(l_ofs5) v(l_ofsh) v(cmpx) v(vdd_core) i(vamr) i(vamcp)
tran 100n 20u

* half-supply level for edges
let vhalf = 0.5*v(vdd_core)[length(v(vdd_core))-1]

* the last trial must have run
meas tran t_strobe when v(xtop.strobe)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
let search_us = (t_done - t_strobe)*1e6
echo "search_us = $&search_us"

* vx against the reference at each decision
let decision = 1
while decision le 6
  meas tran t_judge when v(xtop.strobex)=$&vhalf rise=$&decision
  meas tran vx_judge find v(xtop.vx) at=t_judge
  meas tran ref_judge find v(xtop.xocomp.ref) at=t_judge
  let swing_mv = (vx_judge - ref_judge)*1e3
  echo "judge_mv = $&swing_mv"
  let decision = decision + 1
end

* offset code found, positive where the correction sources current into vx
let t_code = t_done + 0.5e-6
let odac_mag = 0
let weight = 1
foreach line l_ofs0 l_ofs1 l_ofs2 l_ofs3 l_ofs4
  meas tran v_ofs find v($line) at=$&t_code
  if v_ofs gt vhalf
    let odac_mag = odac_mag + weight
  end
  let weight = 2*weight
end
meas tran v_os find v(l_ofs5) at=$&t_code
let odac_code = -odac_mag
if v_os gt vhalf
  let odac_code = odac_mag
end
echo "odac_code = $&odac_code"

* DC current into t once done, t held at the reset pin and cp at its level
meas tran i_rst_done avg i(vamr) from=16.2u to=16.9u
meas tran i_cp_done avg i(vamcp) from=16.2u to=16.9u
let idc_done_ua = -(i_rst_done + i_cp_done)*1e6
let idc_done_abs_ua = abs(idc_done_ua)
echo "idc_done_ua = $&idc_done_ua"
echo "idc_done_abs_ua = $&idc_done_abs_ua"

* the same with the magnitude cleared, which is the offset that the search had to find
meas tran i_rst_zero avg i(vamr) from=19.2u to=19.9u
meas tran i_cp_zero avg i(vamcp) from=19.2u to=19.9u
let idc_zero_ua = -(i_rst_zero + i_cp_zero)*1e6
echo "idc_zero_ua = $&idc_zero_ua"
.endc
.end
