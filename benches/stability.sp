Tokap loop stability by Tian's probe

.param code=0

* power and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

* hold the done state, enabled with every control low
ven enin 0 {vdd}
ren enin en 100
vhold holdin 0 0
rhold holdin hold 100
vaz azin 0 0
raz azin az 100
vcal calin 0 0
rcal calin cal 100
vsteer steerin 0 0
rsteer steerin steer 100
vstrobe strobein 0 0
rstrobe strobein strobe 100
viso isoin 0 0
riso isoin iso 100
vrstc rstin 0 0
rrstc rstin rst 100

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

* feed the reset and threshold levels
vvrst vrstin 0 0.6
rvrst vrstin vrst 1k
vvthr vthrin 0 0.937
rvthr vthrin vthr 1k

* hold the filter's DC level at cp
* The 1 GH inductor resonates with the filter near 0.2 Hz, so cp is open above 10 Hz.
vcp cpin 0 0.8
lcp cpin cp 1g

* blocks, wired as in tokap_top but with vok and vo on their own nodes
xbias vdd 0 iref en nbias pbias ncas pcas vcm vhold rbias tokap_bias
xcmul vdd 0 t a vo vx vcm vhold nbias pbias ncas pcas g3n g3p hold tokap_cmul
xtrim vdd 0 vx g3n g3p ncas pcas b0 b1 b2 b3 b4 tokap_trim
xaz vdd 0 vx vok nbias pbias az cal tokap_az

* hold the offset correction at code 0, the code that calibration finds at the nominal corners
vodac odacin 0 {vdd}
rodac odacin ohigh 100
vodach odachin 0 0
rodach odachin olow 100
xodac vdd 0 vx nbias pbias ncas ohigh olow olow olow olow olow olow cal tokap_odac
xramp vdd 0 rbias cal steer t tokap_ramp
xcomp vdd 0 t vthr strobe q tokap_comp
xlf vdd 0 cp vctrl t vrst iso rst tokap_lf

* probes, 1 from vok to t and 2 from vo to a
* Each voltage source sits in the wire with its positive side toward the loop input, and
* its current source injects on the driving side, as the T formula below assumes.
vprobe1 t vok dc 0 ac 0
iprobe1 0 vok dc 0 ac 0
vprobe2 a vo dc 0 ac 0
iprobe2 0 vo dc 0 ac 0

* test current into vx for the copier's loop, off unless the auto-zero part runs
.param itest=0
ivx 0 vx dc {itest} ac 0

.control
save t vok a vo vx xaz.cg vprobe1#branch vprobe2#branch
let deg = 180/pi

foreach code 0 31
  alterparam code = $code
  reset
  echo "code = $code"

  foreach loop 1 2
    * run the voltage and then the current injection
    alter vprobe$loop acmag=1
    alter iprobe$loop acmag=0
    ac dec 40 0.01 1g
    set vplot = $curplot
    alter vprobe$loop acmag=0
    alter iprobe$loop acmag=1
    ac dec 40 0.01 1g

    * combine the runs into T, with 1/(1+T) the closed loop
    * M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal stability",
    * IEEE Circuits and Devices Magazine, 2001
    if $loop = 1
      let tv = -{$vplot}.v(vok)/{$vplot}.v(t)
    else
      let tv = -{$vplot}.v(vo)/{$vplot}.v(a)
    end
    let iv = -i(vprobe$loop)
    let ti = (1-iv)/iv
    let tl = (tv*ti-1)/(tv+ti+2)
    alter vprobe$loop acmag=0
    alter iprobe$loop acmag=0

    * find every unity-gain crossing and keep the lowest margin
    * The margin is taken from the nearer of -180 and +180 degrees, because the scaled
    * output loop also crosses unity near the follower's own crossover with its phase leading.
    let gain = db(tl)
    let phase = cph(tl)*deg
    let count = 0
    let pm = 1e6
    let fc = 0
    let k = 0
    while k < length(gain)-1
      if ((gain[k] >= 0) & (gain[k+1] < 0)) | ((gain[k] < 0) & (gain[k+1] >= 0))
        let w = gain[k]/(gain[k]-gain[k+1])
        let lf0 = log10(real(frequency[k]))
        let lf1 = log10(real(frequency[k+1]))
        let fcross = 10^(lf0+w*(lf1-lf0))
        let phcross = phase[k]+w*(phase[k+1]-phase[k])
        let margin = 180+phcross
        if phcross > 0
          let margin = 180-phcross
        end
        let count = count+1
        echo "loop $loop crosses unity at $&fcross Hz with phase $&phcross deg"
        if margin < pm
          let pm = margin
          let fc = fcross
        end
      end
      let k = k+1
    end

    * report the loop, and stop on a loop without a crossing
    let fc_mhz = fc/1e6
    if count = 0
      echo "error: loop $loop at code $code has no unity-gain crossing from 10 mHz to 1 GHz"
      quit 1
    end
    if count > 1
      echo "warning: loop $loop at code $code crosses unity gain $&count times, the lowest margin is printed"
    end
    if $loop = 1
      echo "pm_deg = $&pm"
      echo "fc_mhz = $&fc_mhz"
    else
      echo "pm_follower_deg = $&pm"
      echo "fc_follower_mhz = $&fc_mhz"
    end
  end
end

* hold the auto-zero state: cal and az high, t held at vrst
* A reset restores every source, so the state is set again after each one.
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 31
  alterparam code = $code
  alterparam itest = 0
  reset
  alter vcal dc = $supply
  alter vaz dc = $supply
  alter vrstc dc = $supply
  echo "code = $code"

  * take the copier's gm from a small DC step at vx
  op
  let cg0 = v(xaz.cg)
  set cg0 = "$&cg0"
  alterparam itest = 0.1e-6
  reset
  alter vcal dc = $supply
  alter vaz dc = $supply
  alter vrstc dc = $supply
  op
  let gmc = 0.1e-6/(v(xaz.cg)-($cg0))
  set gmc = "$&gmc"
  alterparam itest = 0
  reset
  alter vcal dc = $supply
  alter vaz dc = $supply
  alter vrstc dc = $supply

  * The loop runs from vx through the sampling switch to the copier's gate and back as
  * its drain current, so the share h of a test current at vx that the copier returns
  * is T/(1+T), and T = h/(1-h).
  alter ivx acmag=1
  ac dec 40 1k 1g
  alter ivx acmag=0
  let h = ($gmc)*v(xaz.cg)
  let tl = h/(1-h)
  let gain = db(tl)
  let phase = cph(tl)*deg
  let count = 0
  let pm = 1e6
  let fc = 0
  let k = 0
  while k < length(gain)-1
    if (gain[k] >= 0) & (gain[k+1] < 0)
      let w = gain[k]/(gain[k]-gain[k+1])
      let fc = 10^(log10(real(frequency[k]))+w*(log10(real(frequency[k+1]))-log10(real(frequency[k]))))
      let pm = 180+phase[k]+w*(phase[k+1]-phase[k])
      let count = count+1
    end
    let k = k+1
  end
  if count = 0
    echo "error: the copier's loop at code $code has no unity-gain crossing from 1 kHz to 1 GHz"
    quit 1
  end
  let fc_mhz = fc/1e6
  let tau_ns = 1e9/(2*pi*fc)
  echo "pm_copier_deg = $&pm"
  echo "fc_copier_mhz = $&fc_mhz"
  echo "tau_copier_ns = $&tau_ns"
end
.endc

.end
