Tokap model: R and C2 of the loop filter

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
xlf vdd 0 cp vctrl t vrst iso rst tokap_lf

* open both switches through 100 Ohm
viso isodrv 0 {vdd}
riso isodrv iso 100
vrst rstdrv 0 0
rrst rstdrv rst 100

* drive vctrl with t held, every node at the filter's level
vvc vctrl 0 dc 0.8 ac 1
vt t 0 0.8
vcp cp 0 0.8
vvr vrst 0 0.8

.control
save vctrl vvc#branch

* read R and C2 at 100 kHz, between the filter's zero and pole
ac lin 1 100k 100k
let y = -i(vvc)
let r_kohm = 1e-3/real(y)
let c2_pf = 1e12*imag(y)/(2*pi*100e3)
echo "r_kohm = $&r_kohm"
echo "c2_pf = $&c2_pf"
.endc

.end
