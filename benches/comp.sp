Tokap comparator: decision delay, idle current, 1 mV decisions and offset

vdd vdd 0 {vdd}
xcomp vdd 0 inp inn clk q tokap_comp

* Load q with a kit gate input and its wire
xload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
cwire q 0 12f

* Clock three decisions through 1 kOhm, then hold clk low
* Each decision is followed by 250 ns of precharge, as the strobe stays low for
* many cycles between trials, so that the hold capacitors track the inputs again.
vclk clkdrv 0 pwl(0 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0 700n 0 700.2n {vdd} 750n {vdd} 750.2n 0)
rclk clkdrv clk 1k

* Hold inp on the filter node capacitance
* The 100 Ohm feed restores inp between decisions. The holds return about 1 mV
* to inp after each decision, which t, reset before every trial, never sees.
vinp inpdrv 0 0.94
rinp inpdrv inp 100
cinp inp 0 460p

* Step inn by 1 mV about inp while clk is low: low, high, low decisions
vcm cmdrv 0 0.94
vstep inndrv cmdrv pwl(0 1m 160n 1m 160.2n -1m 460n -1m 460.2n 1m)
rinn inndrv inn 1k
cinn inn 0 10p

.control
set cms = ( 0.6 0.94 1.25 )
let delays = vector(6)
let idles = vector(3)
let oks = vector(3)
let offsets = vector(3)
let lo = 0
let hi = 0
let mid = 0
let step = 0
let level = 0
let os = 0
let offset_mv = 0
let offset_low_mv = 0
let offset_high_mv = 0

* Search the offset at each common mode, one decision a run
* Each run starts from the tracking operating point and decides at the first
* clock edge, so no earlier decision is remembered. vstep adds 1 mV to inn
* before 160 ns, which the level of vcm takes back.
let k = 0
foreach cm $cms
  alter vinp dc = $cm
  let lo = -5m
  let hi = 5m
  let step = 0
  while step lt 9
    let mid = (lo + hi)/2
    let level = $cm - mid - 1m
    alter vcm dc = $&level
    tran 50p 150n 0 1n
    meas tran qs find v(q) at=145n
    if qs gt v(vdd)[0]/2
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let offsets[k] = 1e3*(lo + hi)/2
  let os = offsets[k]
  echo "common mode $cm V: offset $&os mV"
  let k = k + 1
end
let offset_mv = offsets[1]
let offset_low_mv = offsets[0]
let offset_high_mv = offsets[2]

* Step inn by 1 mV about each sample's own trip point
let k = 0
foreach cm $cms
  let level = $cm - 1e-3*offsets[k]
  alter vinp dc = $cm
  alter vcm dc = $&level
  tran 50p 10u 0 1n

  * Check each decision while clk is high and its hold while clk is low
  meas tran qa find v(q) at=145n
  meas tran qb find v(q) at=395n
  meas tran qc find v(q) at=445n
  meas tran qd find v(q) at=695n
  meas tran qe find v(q) at=745n
  meas tran qf find v(q) at=995n
  let half = v(vdd)[0]/2
  let ok = (qa lt half) and (qb lt half) and (qc gt half) and (qd gt half) and (qe lt half) and (qf lt half)

  * Time the rising and falling decisions from clk to q at 50 %
  meas tran tclkr when v(clk)=half rise=2
  meas tran tqr when v(q)=half rise=1 td=400n
  meas tran tclkf when v(clk)=half rise=3
  meas tran tqf when v(q)=half fall=1 td=700n

  * Average the supply current once clk has been low for 9 us
  * The tail node creeps up through the pair for microseconds after a decision,
  * so an earlier window reads that charging current rather than leakage.
  meas tran idd avg i(vdd) from=9u to=10u

  let rise_ns = 1e9*(tqr - tclkr)
  let fall_ns = 1e9*(tqf - tclkf)
  let delays[2*k] = rise_ns
  let delays[2*k+1] = fall_ns
  let idles[k] = -1e9*idd
  let oks[k] = ok
  echo "common mode $cm V: rise $&rise_ns ns, fall $&fall_ns ns, decisions $&ok"
  let k = k + 1
end

let delay_ns = vecmax(delays)
let static_na = vecmax(idles)
let all_ok = vecmin(oks)
echo "comp_delay_ns = $&delay_ns"
echo "comp_static_na = $&static_na"
echo "comp_ok = $&all_ok"
echo "comp_offset_mv = $&offset_mv"
echo "comp_offset_060_mv = $&offset_low_mv"
echo "comp_offset_125_mv = $&offset_high_mv"
.endc
