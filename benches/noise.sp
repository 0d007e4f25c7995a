Tokap noise at the filter node, calibration idle

.include $ROOT/circuits/tokap_top.spice

* power and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

.param code=16

* drive the logic side in the done state
vdone donein 0 {vdd}
rdone donein l_done 100
viso isoin 0 0
riso isoin l_iso 100
vcal calin 0 0
rcal calin l_cal 100
vrstc rstin 0 0
rrstc rstin l_rst 100
vhold holdin 0 0
rhold holdin l_hold 100
vaz azin 0 0
raz azin l_az 100
vsteer steerin 0 0
rsteer steerin l_steer 100
vstrobe strobein 0 0
rstrobe strobein l_strobe 100

* set the trim bits from the code
vb0 b0in 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1in 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2in 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3in 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4in 0 {vdd*(floor(code/16)-2*floor(code/32))}
rb0 b0in l_trim0 100
rb1 b1in l_trim1 100
rb2 b2in l_trim2 100
rb3 b3in l_trim3 100
rb4 b4in l_trim4 100

* offset correction at full scale, sinking, where its own noise is largest
vofs ofsin 0 {vdd}
rofs0 ofsin l_ofs0 100
rofs1 ofsin l_ofs1 100
rofs2 ofsin l_ofs2 100
rofs3 ofsin l_ofs3 100
rofs4 ofsin l_ofs4 100
vofss ofssin 0 0
rofs5 ofssin l_ofs5 100
vofsh ofshin 0 0
rofsh ofshin l_ofsh 100
vstrobex strobexin 0 0
rstrobex strobexin l_strobex 100
vcopy copyin 0 0
rcopy copyin l_copy 100
vclearx clearxin 0 0
rclearx clearxin l_clearx 100

* enable, and hold the clock low
ven enin 0 {vdd}
ren enin en 100
vclk clkin 0 0
rclk clkin clk 1k

* feed the reset and threshold levels
vvrst vrstin 0 0.6
rvrst vrstin vrst 1k
vvthr vthrin 0 0.937
rvthr vthrin vthr 1k

* hold the filter's DC level at cp
* The 1 GH inductor resonates with the filter near 0.2 Hz, so cp is open above 10 Hz.
vcp cpin 0 dc 0.8 ac 1
lcp cpin cp 1g

xtop vdd vdd 0 iref clk en vrst vthr cp vctrl done trim0 trim1 trim2 trim3 trim4
+ gclk cmp l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_cal l_hold l_rst l_az l_steer l_strobe
+ l_iso l_done cmpx l_ofs0 l_ofs1 l_ofs2 l_ofs3 l_ofs4 l_ofs5 l_ofsh l_copy l_clearx l_strobex
+ tokap_top

.control
set wr_vecnames
set wr_singlescale

* every code, since calibration can end on any
foreach code 0 16 31
  alterparam code = $code
  reset
  echo "code = $code"

  * take the density at 1 MHz, with every device's share
  noise v(vctrl) vcp dec 20 1k 100meg 1
  setplot previous
  let spectrum = onoise_spectrum
  wrdata noise_code{$code}.txt spectrum
  let share = sqrt(onoise_r.xtop.xlf.xr.rbody^2+onoise_r.xtop.xlf.xr.rhead^2)
  let k = 0
  while real(frequency[k+1]) < 1e6
    let k = k+1
  end
  let w = log10(1e6/real(frequency[k]))/log10(real(frequency[k+1]/frequency[k]))
  let vn_1mhz_nv = 1e9*10^(log10(spectrum[k])+w*(log10(spectrum[k+1])-log10(spectrum[k])))
  echo "vn_1mhz_nv = $&vn_1mhz_nv"

  * check that R makes noise, at 10 kHz and at 1 MHz
  * The kit's res_high_po is two resistors, its head and its body, so their shares add in power.
  let vn_r_1mhz_nv = 1e9*10^(log10(share[k])+w*(log10(share[k+1])-log10(share[k])))
  * take point 20, which is 10 kHz at twenty points a decade from 1 kHz
  let vn_r_10khz_nv = 1e9*share[20]
  echo "vn_r_10khz_nv = $&vn_r_10khz_nv"
  echo "vn_r_1mhz_nv = $&vn_r_1mhz_nv"
  if (vn_r_10khz_nv < 1) | (vn_r_1mhz_nv < 1)
    echo "error: the filter resistor makes no noise at vctrl"
    quit 1
  end

  * integrate the density from 100 kHz to 10 MHz
  noise v(vctrl) vcp dec 40 100k 10meg
  let vn_int_uv = 1e6*onoise_total
  echo "vn_int_uv = $&vn_int_uv"
end
.endc

.end
