Tokap multiplier core alone: current gain from the sense output to vx

* The core is biased by the bias block's schematic as a bench fixture, with the sense
* output joined to a through an ammeter and vx held at t's level through another, so
* that the gain of the mirror chain is the ratio of the two currents at 10 kHz.
.include $ROOT/circuits/tokap_bias.spice

* power and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

* enable, with a released
ven enin 0 {vdd}
ren enin en 100
vhold holdin 0 0
rhold holdin hold 100

xbias vdd 0 iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias
xcmul vdd 0 t a vo vx vcm vhold nbias pbias ncas pcas g3n g3p hold tokap_cmul

* drive t, join vo to a, hold vx
vt tin 0 dc 0.8 ac 1
rt tin t 1
vmeas_vo vo a 0
vmeas_vx vxin vx 0
vvx vxin 0 0.8

.control
save t vmeas_vo#branch vmeas_vx#branch
ac lin 1 10k 10k
let gain = mag(i(vmeas_vx))/mag(i(vmeas_vo))
let cmul_gain = gain
echo "cmul_gain = $&cmul_gain"
.endc

.end
