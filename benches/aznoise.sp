Tokap noise frozen by the copier

.include $ROOT/circuits/tokap_top.spice

.param code=16 itest=0

* The whole circuit is instanced first, exactly as in the calibrate transient, so that the
* run's seed gives every device the same mismatch draw as there, and the calibrate bench
* runs this deck for its frozen-noise estimate.
xtop vdd vddc 0 iref clk en vrst vthr cp vctrl done trim0 trim1 trim2 trim3 trim4
+ gclk cmp l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_cal l_hold l_rst l_az l_steer l_strobe
+ l_iso l_done cmpx l_ofs0 l_ofs1 l_ofs2 l_ofs3 l_ofs4 l_ofs5 l_ofsh l_copy l_clearx l_strobex
+ tokap_top

* power and reference
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iiref vdd iref 10u

* clock stopped low, enabled, logic in a trial's auto-zero step
vclk clk 0 0
ven en 0 {vdd}
vcal l_cal 0 {vdd}
vcopy l_copy 0 {vdd}
vrstc l_rst 0 {vdd}
vaz l_az 0 {vdd}
viso l_iso 0 {vdd}
vhold l_hold 0 0
vsteer l_steer 0 0
vstrobe l_strobe 0 0
vclearx l_clearx 0 0
vstrobex l_strobex 0 0
vdone l_done 0 0
vo0 l_ofs0 0 0
vo1 l_ofs1 0 0
vo2 l_ofs2 0 0
vo3 l_ofs3 0 0
vo4 l_ofs4 0 0
vo5 l_ofs5 0 0
voh l_ofsh 0 0

* set the trial's code
vb0 l_trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 l_trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 l_trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 l_trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 l_trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* reset and threshold levels, cp at its DC level behind the open isolation switch
vvrst vrst_src 0 0.6
rvrst vrst_src vrst 20
vvthr vthr_src 0 0.937
rvthr vthr_src vthr 1k
vcp cp_src 0 0.85
rcp cp_src cp 10
cvco vctrl 0 50f

* test current into vx for the copier's gm
ivx 0 xtop.vx dc {itest} ac 0

* The operating point in this state needs more iterations than the default.
.options itl1=500

.control
save xtop.vx xtop.xaz.cg

* take the trial codes at both ends and in the middle of the map
foreach code 0 16 31
  alterparam code = $code
  alterparam itest = 0
  reset
  echo "code = $code"

  * take the copier's gm from a small DC step at vx
  op
  let vx0 = v(xtop.vx)
  let cg0 = v(xtop.xaz.cg)
  set cg0 = "$&cg0"
  echo "vx_az_v = $&vx0"
  alterparam itest = 0.1e-6
  reset
  op
  let gmc = 0.1e-6/(v(xtop.xaz.cg)-($cg0))
  set gmc = "$&gmc"
  let gmc_us = gmc*1e6
  echo "gm_copier_us = $&gmc_us"
  alterparam itest = 0
  reset

  * freeze the copier's gate noise times its gm
  * When the sampling switch opens, the whole noise on the gate stays on the hold
  * capacitor, so its total from 1 kHz to 1 GHz is what each auto-zero freezes.
  noise v(xtop.xaz.cg) ivx dec 20 1k 1g
  let az_noise_na = 1e9*($gmc)*onoise_total
  echo "az_noise_na = $&az_noise_na"
  setplot previous
  let s = onoise_spectrum
  let k = 0
  while real(frequency[k+1]) < 1e6
    let k = k+1
  end
  let in_vx_1mhz_pa = 1e12*($gmc)*s[k]
  echo "in_vx_1mhz_pa = $&in_vx_1mhz_pa"
end
.endc
.end
