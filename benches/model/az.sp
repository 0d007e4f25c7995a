Tokap model: auto-zero block at t in the done state

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* power and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

* hold the done state: enabled, az and cal low
ven enin 0 {vdd}
ren enin en 100
vaz azin 0 0
raz azin az 100
vcal calin 0 0
rcal calin cal 100

* bias the copier's gates from the bias block
xbias vdd 0 iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias

* Leave vx to the closed output switch alone, so that it follows t as it does
* with the core, and everything at vx counts at t.
xaz vdd 0 vx t nbias pbias az cal tokap_az
vt t 0 dc 0.8 ac 1

.control
save t vx vt#branch

* take the conductance at 100 Hz and the capacitance at 10 kHz
ac lin 1 100 100
let g_az_us = 1e6*real(-i(vt))
echo "g_az_us = $&g_az_us"
ac lin 1 10k 10k
let c_az_pf = 1e12*imag(-i(vt))/(2*pi*10e3)
let vx_ratio = mag(v(vx))
echo "c_az_pf = $&c_az_pf"
echo "vx_follows = $&vx_ratio"
.endc

.end
