Tokap model: comparator offset at 0.94 V of common mode

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
xcomp vdd 0 inp inn clk q tokap_comp

* load q with a logic gate's input and its wire
cq q 0 15f

* clock one decision at 100 ns through 1 kOhm
vclk clkdrv 0 pwl(0 0 100n 0 100.2n {vdd})
rclk clkdrv clk 1k

* hold inp on the filter node's capacitance, and inn on the threshold's feed
vinp inpdrv 0 0.94
rinp inpdrv inp 100
cinp inp 0 460p
vinn inndrv 0 0.94
rinn inndrv inn 1k
cinn inn 0 10p

.control
save q clk vdd

* Search the trip point of inp - inn over +-4 mV, one decision a run, so that
* each decision starts from the tracking state. Eight halvings leave 31 uV.
let lo = -4m
let hi = 4m
let mid = 0
let level = 0
let step = 0
while step lt 8
  let mid = (lo + hi)/2
  let level = 0.94 - mid
  alter vinn dc = $&level
  tran 50p 150n 0 1n
  meas tran qs find v(q) at=145n
  if qs gt v(vdd)[0]/2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let comp_offset_mv = 1e3*(lo + hi)/2
echo "comp_offset_mv = $&comp_offset_mv"
.endc

.end
