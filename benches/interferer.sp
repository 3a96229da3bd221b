* Rebeq out-of-band interferer: a one and a zero under a CW tone at 2.4 GHz, then at 5.8 GHz

.include spice/rebeq.spice

.param code=32 nsig=0
.param f0=3.993e9 tsig=0.966n apk=5.6m tnoise=50p
.param ftone=2.4e9 atone=200m tramp=4n

* STIMULUS SETTINGS
* Each transient sends a one at tedge and a zero one period later, and stops
* tread after the zero's edge.
.param tedge=10n period=100n tread=14n tripple=32.0513n
.param tzero={tedge + period}
.param rdelay={tzero - tripple*floor(tzero/tripple)}
.csparam tedge={tedge} period={period} tread={tread} tnoise={tnoise}

* SUPPLY WITH RIPPLE
* 30 mV pp square at 31.2 MHz behind 0.25 ohm, as in the receive bench.
vdc vsup0 0 {vdd}
vrip vsup vsup0 pulse(-15m 15m {rdelay} 0.5n 0.5n 15.5256n {tripple})
rsup vsup vddm 0.25
vmeas vddm vdd 0

* ENABLE, CLOCK AND CODE
ven enin 0 {vdd}
ren enin en 1k
vclk clkin 0 pulse(0 {vdd} {tedge} 0.2n 0.2n 24.8n {period})
rclk clkin clk 100
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* RF SOURCE
* EMF behind 50 ohm: the pulse is 2.8 mV peak and the tone -10 dBm (100 mV
* peak) at the matched input. The tone rises over tramp with a raised cosine,
* so that its switch-on puts no energy near the carrier.
.param t1={tedge + 3n}
bpulse emf 0 v={apk*sin(6.2831853*f0*time)*exp(-(time-t1)**2/(2*tsig**2))
+ + atone*0.5*(1 - cos(3.1415927*min(1, time/tramp)))*sin(6.2831853*ftone*time)}
* Seeded white noise, sized from .noise below, starts 2 ns before the zero's
* edge. Earlier noise only adds time steps, since the one is set by its pulse.
vnoise emf2 emf dc 0 trrandom(2 {tnoise} {tzero - 2n} {nsig} 0)
vac emf3 emf2 dc 0 ac 1
rsrc emf3 rf_in 50

* RECEIVER
xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 data rebeq_chain

.control
option reltol=1e-4

* BANK CODE BY AC RESONANCE
let flo_keep = 0
let fhi_keep = 0
let best = 0
let fbest = 0
let sigma = 0
let lo = 0
let hi = 63
let steps = 0
while hi - lo > 1
  let mid = floor((lo + hi)/2)
  alterparam code = $&mid
  reset
  ac lin 161 3.2G 4.8G
  let tank_ac = mag(v(xdut.tp) - v(xdut.tn))
  meas ac fres max_at tank_ac
  if fres <= 3.993e9
    let lo = mid
  else
    let hi = mid
  end
  let steps = steps + 1
  if steps > 8
    break
  end
end
alterparam code = $&lo
reset
ac lin 321 3.2G 4.8G
let tank_ac = mag(v(xdut.tp) - v(xdut.tn))
meas ac flo max_at tank_ac
let flo_keep = flo
alterparam code = $&hi
reset
ac lin 321 3.2G 4.8G
let tank_ac = mag(v(xdut.tp) - v(xdut.tn))
meas ac fhi max_at tank_ac
let fhi_keep = fhi
let best = lo
let fbest = flo_keep
if abs(fhi_keep - 3.993e9) < abs(flo_keep - 3.993e9)
  let best = hi
  let fbest = fhi_keep
end
let fres_mhz = fbest/1e6
echo "bank_code = $&best"
echo "resonance_mhz = $&fres_mhz"

* INPUT-REFERRED NOISE
alterparam code = $&best
reset
* The density is averaged from the spectrum, because ngspice's own total
* came out nan at the slow cold corner, where the gate-noise share of the
* S2D's reference device passes through zero near 3.9 GHz.
noise v(xdut.tp, xdut.tn) vac lin 41 3.5G 4.5G
setplot previous
let density = sqrt(mean(inoise_spectrum^2))
let sigma = density*sqrt(1/(2*tnoise))
let en_nv = density*1e9
echo "input_noise_nv = $&en_nv"
setplot const
if sigma > 0
else
  echo "error: no input noise from .noise"
  quit 1
end

* ONE TRANSIENT A TONE
* The 5.8 GHz tone needs a 10 ps step limit, since 20 ps reads its detector
* level about a fifth low. Counts are kept in shell variables because each
* transient's plot is destroyed before the next.
let tones = vector(2)
let tones[0] = 2.4e9
let tones[1] = 5.8e9
let limits = vector(2)
let limits[0] = 20e-12
let limits[1] = 10e-12
set zero_worst = -1e9
set correct = 0
set sent = 0
set measured = 0
set j = 0
while $j < 2
  let ftone_now = tones[$j]
  let limit = limits[$j]
  let mhz = ftone_now/1e6
  alterparam ftone = $&ftone_now
  alterparam nsig = $&sigma
  reset
  save v(xdut.det_p) v(xdut.det_n) v(xdut.tp) v(xdut.tn) v(xdut.strobe) v(xdut.decision) v(data) v(vddm)
  let stop = tedge + period + tread
  tran $&limit $&stop 0 $&limit
  let vdet = v(xdut.det_p) - v(xdut.det_n)
  let vtank = v(xdut.tp) - v(xdut.tn)
  let half = 0.5*v(vddm)[0]
  set tag = "$&mhz"

* tone alone, quenched, before the zero's edge
* The lift is taken against the detector before the tone starts.
  let before = -99
  let idle = -99
  let swing = -1
  let quiet_from = tedge + period - 8n
  let quiet_to = tedge + period - 0.5n
  meas tran before find vdet at=0.2n
  meas tran idle find vdet at=$&quiet_to
  meas tran swing max vtank from=$&quiet_from to=$&quiet_to
  let lift_mv = (idle - before)*1e3
  let idle_mv = idle*1e3
  let swing_mv = swing*1e3
  echo "tone{$tag}_idle_mv = $&idle_mv"
  echo "tone{$tag}_lift_mv = $&lift_mv"
  echo "tone{$tag}_tank_mv = $&swing_mv"

* ONE
* Data is read 2 ns after clk falls.
  let edge = tedge
  let late = edge + 20n
  let tstrobe = -1
  let level = -99
  let dataout = -99
  meas tran tstrobe when v(xdut.strobe)=half rise=1 from=$&edge to=$&late
  if tstrobe > edge
    meas tran level find vdet at=$&tstrobe
  end
  let tdata = edge + 27n
  meas tran dataout find v(data) at=$&tdata
  let count = $sent + 1
  set sent = "$&count"
  if tstrobe < edge | level = -99 | dataout = -99
    echo "ERROR: no strobe or no data read for the one under the $tag MHz tone"
  else
    let received = 0
    if dataout > half
      let received = 1
    end
    if received = 1
      let count = $correct + 1
      set correct = "$&count"
    end
    let level_mv = level*1e3
    echo "tone{$tag}_one_mv = $&level_mv"
    echo "tone{$tag}_one_received = $&received"
  end

* ZERO
* The run stops before clk falls, so the zero is read from the comparator's
* hold latch, which keeps its decision until the next rising edge.
  let edge = tedge + period
  let late = edge + tread - 1n
  let tstrobe = -1
  let level = -99
  let latch = -99
  meas tran tstrobe when v(xdut.strobe)=half rise=1 from=$&edge to=$&late
  if tstrobe > edge
    meas tran level find vdet at=$&tstrobe
  end
  let tlatch = edge + tread - 0.5n
  meas tran latch find v(xdut.decision) at=$&tlatch
  let count = $sent + 1
  set sent = "$&count"
  if tstrobe < edge | level = -99 | latch = -99
    echo "ERROR: no strobe or no latch read for the zero under the $tag MHz tone"
  else
    let received = 0
    if latch > half
      let received = 1
    end
    if received = 0
      let count = $correct + 1
      set correct = "$&count"
    end
    let level_mv = level*1e3
    let strobe_ns = (tstrobe - edge)*1e9
    let count = $measured + 1
    set measured = "$&count"
    if level_mv > $zero_worst
      set zero_worst = "$&level_mv"
    end
    echo "tone{$tag}_zero_mv = $&level_mv"
    echo "tone{$tag}_zero_received = $&received"
    echo "tone{$tag}_zero_strobe_ns = $&strobe_ns"
  end
  destroy all
  let next = $j + 1
  set j = "$&next"
end

* FIGURES
* The zero's level is printed only when both zeros were read.
echo "bits_sent = $sent"
echo "bits_correct = $correct"
if $measured = 2
  echo "zero_detector_mv = $zero_worst"
else
  echo "ERROR: $measured of 2 zeros read, no zero_detector_mv"
end
.endc
.end
