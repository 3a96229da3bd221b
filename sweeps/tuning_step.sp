Rebeq best bank code at 1 ps against 0.5 ps
.include spice/rebeq.spice

* SUPPLY, ENABLE AND CLOCK
* The whole receiver loads the tank as in operation. clk is held high, so the
* quench holds the tail at its plateau, for the AC search as for the runs.
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
vclk clkin 0 {vdd}
rclk clkin clk 100
rsrc rf_in 0 50

* CODE SOURCES
* The code counts down from top in three equal windows, so that the best code
* of the AC search and its two neighbours are timed in one run.
.param top=33 tstart=8n window=6n edge=50p
.csparam tstart={tstart} window={window}
.func bit(n,k) {floor(n/2^k) - 2*floor(n/2^(k+1))}
.param w1={tstart+window} w2={tstart+2*window}
vcode0 code0 0 pwl(0 {vdd*bit(top,0)} {w1} {vdd*bit(top,0)} {w1+edge} {vdd*bit(top-1,0)} {w2} {vdd*bit(top-1,0)} {w2+edge} {vdd*bit(top-2,0)})
vcode1 code1 0 pwl(0 {vdd*bit(top,1)} {w1} {vdd*bit(top,1)} {w1+edge} {vdd*bit(top-1,1)} {w2} {vdd*bit(top-1,1)} {w2+edge} {vdd*bit(top-2,1)})
vcode2 code2 0 pwl(0 {vdd*bit(top,2)} {w1} {vdd*bit(top,2)} {w1+edge} {vdd*bit(top-1,2)} {w2} {vdd*bit(top-1,2)} {w2+edge} {vdd*bit(top-2,2)})
vcode3 code3 0 pwl(0 {vdd*bit(top,3)} {w1} {vdd*bit(top,3)} {w1+edge} {vdd*bit(top-1,3)} {w2} {vdd*bit(top-1,3)} {w2+edge} {vdd*bit(top-2,3)})
vcode4 code4 0 pwl(0 {vdd*bit(top,4)} {w1} {vdd*bit(top,4)} {w1+edge} {vdd*bit(top-1,4)} {w2} {vdd*bit(top-1,4)} {w2+edge} {vdd*bit(top-2,4)})
vcode5 code5 0 pwl(0 {vdd*bit(top,5)} {w1} {vdd*bit(top,5)} {w1+edge} {vdd*bit(top-1,5)} {w2} {vdd*bit(top-1,5)} {w2+edge} {vdd*bit(top-2,5)})
rcode0 code0 c0 1k
rcode1 code1 c1 1k
rcode2 code2 c2 1k
rcode3 code3 c3 1k
rcode4 code4 c4 1k
rcode5 code5 c5 1k

* RECEIVER
* The kick and the AC drive reach the tank inside the receiver by its
* flattened node names.
* trim 5, the plateau of 15 units
xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5
+ vdd 0 vdd 0 0 data en bias_ok rebeq_chain
ikick xdut.tp 0 pulse(0 5m 0.2n 20p 20p 100p 1)
iac xdut.tn xdut.tp dc 0 ac 1

.control
set target = 3993e6
let flo_keep = 0
let fhi_keep = 0
let best = 0

* BANK CODE BY AC RESONANCE
* Bisection for the last code at or below the target, then the closer
* neighbour, with the code held at top before the first window.
let lo = 0
let hi = 63
let steps = 0
while hi - lo > 1
  let mid = floor((lo + hi)/2)
  alterparam top = $&mid
  reset
  ac lin 321 3.2G 4.8G
  let tank_ac = mag(v(xdut.tp) - v(xdut.tn))
  meas ac fres max_at tank_ac
  if fres <= $target
    let lo = mid
  else
    let hi = mid
  end
  let steps = steps + 1
  if steps > 8
    break
  end
end
alterparam top = $&lo
reset
ac lin 321 3.2G 4.8G
let tank_ac = mag(v(xdut.tp) - v(xdut.tn))
meas ac flo max_at tank_ac
let flo_keep = flo
alterparam top = $&hi
reset
ac lin 321 3.2G 4.8G
let tank_ac = mag(v(xdut.tp) - v(xdut.tn))
meas ac fhi max_at tank_ac
let fhi_keep = fhi
let best = lo
if abs(fhi_keep - $target) < abs(flo_keep - $target)
  let best = hi
end
echo "ac_code = $&best"
setplot const

* FINE RUNS
* The AC code and its two neighbours, at 1 ps and then at 0.5 ps. Five
* periods are timed in the last 2 ns of each window.
let top = best + 1
if top > 63
  let top = 63
end
if top < 2
  let top = 2
end
let codes = top - vector(3)
let fine = 0*vector(6)
let failed = 0
alterparam top = $&top
let run = 0
foreach tstep 1p 0.5p
  reset
  save v(xdut.tp) v(xdut.tn)
  let stop = tstart + 3*window
  tran $tstep $&stop 0 $tstep
  let vd = v(xdut.tp) - v(xdut.tn)
  let j = 0
  while j < 3
    let from = tstart + (j + 1)*window - 2e-9
    let wend = tstart + (j + 1)*window
    let span = 0
    let last = 1
    meas tran span trig vd val=0 rise=1 td=$&from targ vd val=0 rise=6 td=$&from
    meas tran last when vd=0 rise=6 td=$&from
    if span <= 0 | last > wend
      echo "ERROR: no oscillation measured in window $&j at $tstep"
      let failed = 1
    else
      let index = 3*run + j
      let fine[$&index] = 5/span
    end
    let j = j + 1
  end
  setplot const
  let run = run + 1
end

* FIGURES
* The best code is picked at 1 ps and read again at 0.5 ps.
if failed = 0
  let near = abs(fine[0,2] - $target)
  let pick = 0
  if near[1] < near[pick]
    let pick = 1
  end
  if near[2] < near[pick]
    let pick = 2
  end
  let best_code = codes[$&pick]
  let coarse_mhz = fine[$&pick]/1e6
  let other = pick + 3
  let half_mhz = fine[$&other]/1e6
  let agreement_mhz = abs(coarse_mhz - half_mhz)
  echo "best_code = $&best_code"
  echo "freq_1ps_mhz = $&coarse_mhz"
  echo "freq_half_ps_mhz = $&half_mhz"
  echo "step_disagreement_mhz = $&agreement_mhz"
end
.endc
.end
