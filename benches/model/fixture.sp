Tokap model: whole impedance fixture at codes 0, 16 and 31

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

* keep the offset correction as the impedance bench does
vodac odacin 0 {vdd}
rodac odacin ohigh 100
vodach odachin 0 0
rodach odachin olow 100
xodac vdd 0 vx nbias pbias ncas ohigh olow olow olow olow olow olow cal tokap_odac

* drive t at the filter's level
vt t 0 dc 0.8 ac 1

.control
set wr_vecnames
set wr_singlescale
save t vt#branch

foreach code 0 16 31
  alterparam code = $code
  reset
  echo "code = $code"

  * sweep Z = V(t)/I(t) from 1 kHz to 1 MHz, for Ceq at 10 kHz and Rs at 1 MHz
  ac dec 10 1k 1meg
  let zre = real(-v(t)/i(vt))
  let zim = imag(-v(t)/i(vt))
  wrdata fixture_code{$code}.txt zre zim
end
.endc

.end
