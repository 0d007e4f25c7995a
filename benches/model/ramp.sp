Tokap model: ramp current into t at 0.78 V

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}

* bias the ramp from its reference in the bias block
xbias vdd 0 iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias
iref 0 iref 10u
ven endrv 0 {vdd}
ren endrv en 100

* raise cal at 1 us and steer into t 2.5 us later, as the first trial does
xramp vdd 0 rbias cal steer t tokap_ramp
vcal caldrv 0 pwl(0 0 1u 0 1.0002u {vdd})
rcal caldrv cal 100
vsteer steerdrv 0 pwl(0 0 3.5u 0 3.5002u {vdd})
rsteer steerdrv steer 100

* hold t at the middle of the ramp's span through its ammeter
vt t 0 0.78

.control
save t vt#branch

* average the settled current, late in the run as the ramp bench does
tran 10n 14u 0 50n
meas tran iramp avg i(vt) from=13u to=14u
let i_ramp_ua = 1e6*iramp
echo "i_ramp_ua = $&i_ramp_ua"
.endc

.end
