Tokap noise frozen by the copier

.param code=16 itest=0

* power and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

* hold the auto-zero state: enabled, cal and az high, t held at vrst, a free,
* and cp isolated from vctrl, as the logic keeps it from en until done
ven enin 0 {vdd}
ren enin en 100
vhold holdin 0 0
rhold holdin hold 100
vaz azin 0 {vdd}
raz azin az 100
vcal calin 0 {vdd}
rcal calin cal 100
vsteer steerin 0 0
rsteer steerin steer 100
vstrobe strobein 0 0
rstrobe strobein strobe 100
viso isoin 0 {vdd}
riso isoin iso 100
vrstc rstin 0 {vdd}
rrstc rstin rst 100

* set the trim bits from the code
vb0 b0in 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1in 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2in 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3in 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4in 0 {vdd*(floor(code/16)-2*floor(code/32))}
rb0 b0in b0 100
rb1 b1in b1 100
rb2 b2in b2 100
rb3 b3in b3 100
rb4 b4in b4 100

* feed the reset and threshold levels
vvrst vrstin 0 0.6
rvrst vrstin vrst 1k
vvthr vthrin 0 0.937
rvthr vthrin vthr 1k

* hold the filter's DC level at cp
vcp cpin 0 0.8
lcp cpin cp 1g

* blocks, wired as in tokap_top
xbias vdd 0 iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias
xcmul vdd 0 t a a vx vcm vhold nbias pbias ncas pcas g3n g3p hold tokap_cmul
xtrim vdd 0 vx g3n g3p ncas pcas b0 b1 b2 b3 b4 tokap_trim
xaz vdd 0 vx t nbias pbias az cal tokap_az
xramp vdd 0 rbias cal steer t tokap_ramp
xcomp vdd 0 t vthr strobe q tokap_comp
xlf vdd 0 cp vctrl t vrst iso rst tokap_lf

* test current into vx for the copier's gm
ivx 0 vx dc {itest} ac 0

* The operating point in this state needs more iterations than the default.
.options itl1=500

.control
save vx xaz.cg

* take every code, since each trial auto-zeros at its own
foreach code 0 16 31
  alterparam code = $code
  alterparam itest = 0
  reset
  echo "code = $code"

  * take the copier's gm from a small DC step at vx
  op
  let vx0 = v(vx)
  let cg0 = v(xaz.cg)
  set cg0 = "$&cg0"
  echo "vx_az_v = $&vx0"
  alterparam itest = 0.1e-6
  reset
  op
  let gmc = 0.1e-6/(v(xaz.cg)-($cg0))
  set gmc = "$&gmc"
  let gmc_us = gmc*1e6
  echo "gm_copier_us = $&gmc_us"
  alterparam itest = 0
  reset

  * freeze the copier's gate noise times its gm
  * When the sampling switch opens, the whole noise on the gate stays on the hold
  * capacitor, so its total from 1 kHz to 1 GHz is what each auto-zero freezes.
  noise v(xaz.cg) ivx dec 20 1k 1g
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
