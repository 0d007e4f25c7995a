Tokap loop filter: R, C2, switch resistance and leakage

vdd vdd 0 {vdd}
xlf vdd 0 cp vctrl t vrst iso rst tokap_lf

* Drive the switch controls through 100 Ohm
viso isodrv 0 {vdd}
riso isodrv iso 100
vrst rstdrv 0 0
rrst rstdrv rst 100

* Hold every terminal with its own source, which is also its ammeter
vlevel level 0 0.9
vcp cp level 0
vvc vctrl level 0 ac 1
vt t level 0
vvr vrst 0 0.9

.control

* Measure R and C2 at 100 kHz with both switches open and t held
ac lin 1 100k 100k
let yin = -i(vvc)
let r_kohm = 1e-3/real(yin)
let c2_pf = 1e12*imag(yin)/(2*pi*100e3)
echo "lf_r_kohm = $&r_kohm"
echo "lf_c2_pf = $&c2_pf"

* Sweep the closed isolation switch from 0.4 to 1.4 V with 10 mV across it
alter viso dc = 0
alter vcp dc = 5m
alter vvc dc = -5m
alter vt dc = -5m
dc vlevel 0.4 1.4 0.05
let riso = 0.01/(-i(vcp))
let iso_ohm = vecmax(riso)
echo "lf_iso_ohm = $&iso_ohm"

* Close the reset switch at 0.6 V
alter viso dc = {vdd}
alter vrst dc = {vdd}
alter vlevel dc = 0.6
alter vcp dc = 0
alter vvc dc = 5m
alter vt dc = 5m
alter vvr dc = 0.595
op
let rst_ohm = 0.01/i(vvr)
echo "lf_rst_ohm = $&rst_ohm"

* Open both switches with 1 V across each, in both directions
alter vrst dc = 0
alter vlevel dc = 0.4
alter vcp dc = 1
alter vvc dc = 0
alter vt dc = 0
alter vvr dc = 1.4
op
let leak1 = 1e9*abs(i(vcp))
let leak2 = 1e9*abs(i(vvc))
let leak3 = 1e9*abs(i(vt))
let leak4 = 1e9*abs(i(vvr))
set leak1 = $&leak1
set leak2 = $&leak2
set leak3 = $&leak3
set leak4 = $&leak4
alter vlevel dc = 1.4
alter vcp dc = -1
alter vvr dc = 0.4
op
let leak5 = 1e9*abs(i(vcp))
let leak6 = 1e9*abs(i(vvc))
let leak7 = 1e9*abs(i(vt))
let leak8 = 1e9*abs(i(vvr))
compose leak values $leak1 $leak2 $leak3 $leak4 $&leak5 $&leak6 $&leak7 $&leak8
let leak_na = vecmax(leak)
echo "lf_leak_na = $&leak_na"

.endc
