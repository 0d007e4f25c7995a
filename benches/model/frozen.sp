Tokap model: noise frozen by the copier in the auto-zero state

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code=0 itest=0

* power and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

* hold the auto-zero state: enabled, cal and az high, t held at vrst, a free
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

* hold cp at the filter's level, open from vctrl during calibration
vcp cpin 0 0.8
rcp cpin cp 1k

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

* The ends of the map bound the codes that the trials visit.
foreach code 0 31
  alterparam code = $code
  alterparam itest = 0
  reset
  echo "code = $code"

  * take the copier's gm from a 0.1 uA step at vx
  op
  let vx_az_v = v(vx)
  let cg0 = v(xaz.cg)
  set cg0 = "$&cg0"
  echo "vx_az_v = $&vx_az_v"
  alterparam itest = 0.1e-6
  reset
  op
  let gmc = 0.1e-6/(v(xaz.cg)-($cg0))
  set gmc = "$&gmc"
  alterparam itest = 0
  reset

  * The sampling switch freezes the whole noise on the copier's gate, so its
  * total from 1 kHz to 1 GHz times the copier's gm is the frozen current.
  noise v(xaz.cg) ivx dec 10 1k 1g
  let frozen_noise_na = 1e9*($gmc)*onoise_total
  echo "frozen_noise_na = $&frozen_noise_na"
end
.endc

.end
