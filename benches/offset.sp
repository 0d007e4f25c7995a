Tokap core offset and multiplication factor

.param code=16 itest=0

* power and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

* hold the done state, enabled with hold, az and cal low
ven enin 0 {vdd}
ren enin en 100
vhold holdin 0 0
rhold holdin hold 100
vaz azin 0 0
raz azin az 100
vcal calin 0 0
rcal calin cal 100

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

* blocks, wired as in tokap_top
xbias vdd 0 iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias
xcmul vdd 0 t a a vx vcm vhold nbias pbias ncas pcas g3n g3p hold tokap_cmul
xtrim vdd 0 vx g3n g3p ncas pcas b0 b1 b2 b3 b4 tokap_trim
xaz vdd 0 vx t nbias pbias az cal tokap_az

* hold t at 0.8 V through an ammeter, so i(vamm) is the DC current into t
vt tin 0 dc 0.8
vamm tin t 0

* test current into a, which the follower must return through vo
istep 0 a dc {itest}

.control
save t a vcm vamm#branch

foreach code 0 16 31
  alterparam code = $code
  alterparam itest = 0
  reset
  echo "code = $code"

  * print the chain offset into t and the follower offset at the operating point
  op
  let ivx = -i(vamm)*1e6
  let avcm = (v(a)-v(vcm))*1e3
  echo "ivx_ua = $&ivx"
  echo "ivx_c{$code}_ua = $&ivx"
  * The follower offset does not depend on the code, and a sigma row takes one value a run.
  if $code = 16
    echo "avcm_mv = $&avcm"
  end

  * take k from a DC step of the follower's current, 0.2 uA either way
  * At DC the follower returns all of it through vo, so i(vamm) changes by k times the step.
  alterparam itest = 0.2e-6
  reset
  op
  let iplus = i(vamm)
  set iplus = "$&iplus"
  alterparam itest = -0.2e-6
  reset
  op
  let k = abs(($iplus)-i(vamm))/0.4e-6
  echo "k_c{$code} = $&k"
end
.endc

.end
