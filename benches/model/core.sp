Tokap model: core with its trim array at codes 0 and 31

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code=0

* power and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

* hold the done state, enabled with hold and cal low
ven enin 0 {vdd}
ren enin en 100
vhold holdin 0 0
rhold holdin hold 100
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

* blocks, with the sense output joined to a through an ammeter
xbias vdd 0 iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias
xcmul vdd 0 t a vo vx vcm vhold nbias pbias ncas pcas g3n g3p hold tokap_cmul
xtrim vdd 0 vx g3n g3p ncas pcas b0 b1 b2 b3 b4 tokap_trim
vsense vo a 0

* keep the offset correction as the impedance fixture does
vodac odacin 0 {vdd}
rodac odacin ohigh 100
vodach odachin 0 0
rodach odachin olow 100
xodac vdd 0 vx nbias pbias ncas ohigh olow olow olow olow olow olow cal tokap_odac

* hold t and vx at the filter's level, each on its own source
vt t 0 dc 0.8 ac 1
vvx vx 0 dc 0.8 ac 0

* read the current noise through vvx as a voltage, 1 V per A
hnoise nx 0 vvx 1

.control
save t a vx vsense#branch vt#branch vvx#branch nx

foreach code 0 31
  alterparam code = $code
  reset
  echo "code = $code"

  * drive t with vx held: base capacitor, chain gain and the sense output's gm
  alter vt ac = 1
  alter vvx ac = 0
  ac lin 1 10k 10k
  let w = 2*pi*10e3
  let ic = -i(vsense)
  let c_base = imag(ic/(v(t)-v(a)))/w
  let gain = real(-i(vvx)/ic)
  let gmo = real(ic/v(a))
  let ytt = -i(vt)
  let ctt = imag(ytt)/w
  let c_base_pf = 1e12*c_base
  let gmo_us = 1e6*gmo
  echo "c_base_pf = $&c_base_pf"
  echo "k = $&gain"
  echo "gmo_us = $&gmo_us"
  set ctt = "$&ctt"
  set cbase = "$&c_base"

  * take the chain's lag at 1 MHz as one pole, from the phase of its gain
  ac lin 1 1meg 1meg
  let chain = -i(vvx)/(-i(vsense))
  let chain_k = mag(chain)
  let chain_phase_deg = 180/pi*ph(chain)
  let chain_pole_mhz = 1/tan(-ph(chain))
  echo "chain_k_1mhz = $&chain_k"
  echo "chain_phase_deg = $&chain_phase_deg"
  echo "chain_pole_mhz = $&chain_pole_mhz"

  * Drive vx with t held. In the circuit vx follows t through the closed switch,
  * so the capacitance at t is what both drives draw, less the base capacitor.
  alter vt ac = 0
  alter vvx ac = 1
  ac lin 1 100 100
  let g_out_us = 1e6*real(-i(vvx)-i(vt))
  echo "g_out_us = $&g_out_us"
  ac lin 1 10k 10k
  let c_t_pf = 1e12*(($ctt)+imag(-i(vvx)-i(vt))/(2*pi*10e3)-($cbase))
  echo "c_t_pf = $&c_t_pf"

  * take the current noise at vx, both nodes held
  noise v(nx) vt dec 1 1meg 1meg
  let in_vx_pa = 1e12*onoise_spectrum
  echo "in_vx_pa = $&in_vx_pa"
end
.endc

.end
