Tokap model: offset DAC steps and the chain offset at t once done

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code=16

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

* offset correction at code 0 sourcing, half step off as once done
vos osin 0 {vdd}
ros osin os 100
vm0 m0in 0 0
vm1 m1in 0 0
vm2 m2in 0 0
vm3 m3in 0 0
vm4 m4in 0 0
rm0 m0in om0 100
rm1 m1in om1 100
rm2 m2in om2 100
rm3 m3in om3 100
rm4 m4in om4 100
voh ohin 0 0
roh ohin oh 100
xodac vdd 0 vx nbias pbias ncas os om0 om1 om2 om3 om4 oh cal tokap_odac

* hold t at the filter's level, so i(vt) is the DC current into t
vt t 0 dc 0.8

.control
save t vx vdd vt#branch

* The impedance fixture holds the DAC at code 0 sourcing, so the chain offset
* is the current into t there. Each sign is stepped from its own code 0.
op
let high = v(vdd)
set high = "$&high"
foreach sign 1 0
  let level = $sign*$high
  alter vos dc = $&level
  alter vm0 dc = 0
  alter vm1 dc = 0
  alter vm2 dc = 0
  alter vm3 dc = 0
  alter vm4 dc = 0
  op
  let it_ua = 1e6*i(vt)
  echo "it_s{$sign}_m0_ua = $&it_ua"

  * code 1
  alter vm0 dc = $high
  op
  let it_ua = 1e6*i(vt)
  echo "it_s{$sign}_m1_ua = $&it_ua"

  * code 31
  alter vm1 dc = $high
  alter vm2 dc = $high
  alter vm3 dc = $high
  alter vm4 dc = $high
  op
  let it_ua = 1e6*i(vt)
  echo "it_s{$sign}_m31_ua = $&it_ua"
end
.endc

.end
