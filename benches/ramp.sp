Tokap ramp source: current against 3 iref, start, steering, off current and dump leakage

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
xramp vddc 0 rbias cal steer t tokap_ramp

* Bias the ramp from its own reference stack in tokap_bias
* The stack's mismatch is part of the ramp's, so the bench takes the real
* bias block with 10 uA into its pin rather than a copy of the diode.
xbias vdd 0 iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias
iref 0 iref 10u
ven endrv 0 {vdd}
ren endrv en 100

* Drive cal and steer through 100 Ohm
* steer rises 2.5 us after cal, where the first trial's ramp starts, falls
* after its 52 cycles and rises again for the next trial's ramp.
vcal caldrv 0 pwl(0 0 1u 0 1.0002u {vdd})
rcal caldrv cal 100
vsteer steerdrv 0 pwl(0 0 3.5u 0 3.5002u {vdd} 8.7u {vdd} 8.7002u 0 10.5u 0 10.5002u {vdd})
rsteer steerdrv steer 100

* Hold t through its ammeter and 100 Ohm
* The 10 pF stands for the reset switch and wiring at t, and keeps the
* trapezoidal integration from ringing on an ideal source.
vt tdrv 0 0.77
rt tdrv t 100
ct t 0 10p

.control
set levels = ( 0.6 0.77 0.94 0.45 1.25 )
let amps = vector(5)
let offs = vector(5)
let dumps = vector(5)
let steps = vector(5)
let firsts = vector(5)
let k = 0

foreach level $levels
  alter vt dc = $level
  tran 0.2n 14u 0 5n

  * Average vddc with cal low, t with only the dump on, and t with the ramp on
  meas tran ioff avg i(vddc) from=0.8u to=1u
  meas tran idump avg i(vt) from=3.3u to=3.5u
  meas tran iramp avg i(vt) from=13u to=14u

  * Average the first trial's ramp, 52 cycles from steer, against the settled current
  meas tran ifirst avg i(vt) from=3.5u to=8.7u

  * Compare the current 50 ns after the second steer with its settled value
  meas tran iearly avg i(vt) from=10.55u to=10.6u

  let amps[k] = 1e6*iramp
  let offs[k] = -1e9*ioff
  let dumps[k] = 1e9*abs(idump)
  let steps[k] = 100*abs(iearly/iramp - 1)
  let firsts[k] = 100*(ifirst/iramp - 1)
  let k = k + 1
end

let ramp_ua = amps[1]
let dev_pct = 100*(amps[1]/30 - 1)
let rout_mohm = 1e-6*(0.94 - 0.6)/(1e-6*(amps[0] - amps[2]))
let err_low = 100*(amps[0]/30 - 1)
let err_high = 100*(amps[2]/30 - 1)
let err_abs_pct = abs(err_low)
if abs(err_high) gt err_abs_pct
  let err_abs_pct = abs(err_high)
end
let wide_low = 100*(amps[3]/30 - 1)
let wide_high = 100*(amps[4]/30 - 1)
let off_na = vecmax(offs)
let dump_na = vecmax(dumps)
let settle_pct = steps[0]
if steps[1] gt settle_pct
  let settle_pct = steps[1]
end
if steps[2] gt settle_pct
  let settle_pct = steps[2]
end
let first_pct = firsts[0]
if abs(firsts[2]) gt abs(first_pct)
  let first_pct = firsts[2]
end
echo "ramp_ua = $&ramp_ua"
echo "ramp_dev_pct = $&dev_pct"
echo "ramp_err_low_pct = $&err_low"
echo "ramp_err_high_pct = $&err_high"
echo "ramp_err_abs_pct = $&err_abs_pct"
echo "ramp_err_045_pct = $&wide_low"
echo "ramp_err_125_pct = $&wide_high"
echo "ramp_rout_mohm = $&rout_mohm"
echo "ramp_off_na = $&off_na"
echo "ramp_dump_leak_na = $&dump_na"
echo "ramp_settle_50ns_pct = $&settle_pct"
echo "ramp_first_pct = $&first_pct"
.endc
