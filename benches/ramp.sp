Tokap ramp source: current, output resistance, off current and dump leakage

vdd vdd 0 {vdd}
xramp vdd 0 rbias cal steer t tokap_ramp

* Bias the copy as the bias block does: exactly 10 uA into a W=4 L=2 diode
iref 0 rbias 10u
xdiode rbias rbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive cal and steer through 100 Ohm: off, then dump, then into t
vcal caldrv 0 pwl(0 0 2u 0 2.0002u {vdd})
rcal caldrv cal 100
vsteer steerdrv 0 pwl(0 0 4u 0 4.0002u {vdd})
rsteer steerdrv steer 100

* Hold t through its ammeter and 100 Ohm
vt tdrv 0 0.77
rt tdrv t 100

.control
set levels = ( 0.6 0.77 0.94 )
let amps = vector(3)
let offs = vector(3)
let dumps = vector(3)
let steps = vector(3)
let k = 0

foreach level $levels
  alter vt dc = $level
  tran 0.1n 4.6u 0 2n

  * Average vdd with cal low, t with only the dump on, and t with the ramp on
  meas tran ioff avg i(vdd) from=1.8u to=2u
  meas tran idump avg i(vt) from=3.8u to=4u
  meas tran iramp avg i(vt) from=4.5u to=4.6u

  * Compare the current 50 ns after steer rises with its settled value
  meas tran iearly avg i(vt) from=4.05u to=4.06u

  let amps[k] = 1e6*iramp
  let offs[k] = -1e9*ioff
  let dumps[k] = 1e9*abs(idump)
  let steps[k] = 100*abs(iearly/iramp - 1)
  let k = k + 1
end

let ramp_ua = amps[1]
let rout_mohm = 1e-6*(0.94 - 0.6)/(1e-6*(amps[0] - amps[2]))
let err_low = 100*(amps[0]/30 - 1)
let err_high = 100*(amps[2]/30 - 1)
let err_pct = err_low
if abs(err_high) gt abs(err_low)
  let err_pct = err_high
end
let err_abs_pct = abs(err_pct)
let off_na = vecmax(offs)
let dump_na = vecmax(dumps)
let settle_pct = vecmax(steps)
let amp_low = amps[0]
let amp_high = amps[2]
echo "ramp current at 0.6 and 0.94 V: $&amp_low and $&amp_high uA"
echo "ramp_ua = $&ramp_ua"
echo "ramp_rout_mohm = $&rout_mohm"
echo "ramp_err_pct = $&err_pct"
echo "ramp_err_abs_pct = $&err_abs_pct"
echo "ramp_off_na = $&off_na"
echo "ramp_dump_leak_na = $&dump_na"
echo "ramp_settle_50ns_pct = $&settle_pct"
.endc
