* Rebeq out-of-band interferer: a one and a zero under a CW tone at 2.4, 5.2 and 5.8 GHz in turn

.include spice/rebeq.spice

.param code=32 trim=5 nsig=0 kick=0
.param f0=3.993e9 tsig=0.966n apk=5.6m tnoise=50p
.param ftone=2.4e9 atone=200m tramp=4n search=0
* tone, in GHz, runs that single tone in place of the three (the interferer
* sweep sets it with --at)
.param tone=0
.csparam tone={tone}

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
vrip vsup vsup0 pulse({-15m*(1 - search)} {15m*(1 - search)} {rdelay} 0.5n 0.5n 15.5256n {tripple})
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
vt0 r0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1 r1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 r2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 r3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 r4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}

* RF SOURCE
* EMF behind 50 ohm: the pulse is 2.8 mV peak and the tone -10 dBm (100 mV
* peak) at the matched input. The tone rises over tramp with a raised cosine,
* so that its switch-on puts no energy near the carrier.
.param t1={tedge + 3n}
bpulse emf 0 v={(1 - search)*apk*sin(6.2831853*f0*time)*exp(-(time-t1)**2/(2*tsig**2))
+ + (1 - search)*atone*0.5*(1 - cos(3.1415927*min(1, time/tramp)))*sin(6.2831853*ftone*time)
+ + kick*sin(6.2831853*f0*time)*exp(-(time-tedge+0.5n)**2/(2*0.09e-18))}
* Seeded white noise, sized from .noise, starts 2 ns before the zero's
* edge. Earlier noise only adds time steps, since the one is set by its pulse.
vnoise emf2 emf dc 0 trrandom(2 {tnoise} {tzero - 2n} {nsig} 0)
vac emf3 emf2 dc 0 ac 1
rsrc emf3 rf_in 50

* RECEIVER
xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4
+ data en bias_ok rebeq_chain

.control
option reltol=1e-4

* CODE, TRIM AND NOISE
* The searches run with search set, which turns the pulse, the tone and the
* ripple off, since the trim search's clock edge moves the pulse into its window.
* With the tone on, its envelope read as the start of the kicked zero and the
* trim came out 13 codes above the receive bench's at tt_1p20V_25C, where zeros
* then grew to ones. The trim search's clock edge at 3 ns would also put a
* ripple edge inside its growth window.
alterparam search = 1
set tank_p = xdut.tp
set tank_n = xdut.tn
set strobe_node = xdut.strobe
set clock_node = clk
set edge_time = 10n
.include benches/search/bank_code.ctl
.include benches/search/trim.ctl
.include benches/search/noise.ctl
alterparam search = 0

* ONE TRANSIENT A TONE
* Tones above 4 GHz need a 10 ps step limit, since 20 ps reads the 5.8 GHz
* zero's detector level about a fifth low. 10 ps still reads the 5.2 GHz zero
* a tenth below a 5 ps run at tt_1p20V_25C (8.2 against 9.0 mV, about 0.35
* offset sigma), so a margin within half a sigma of its goal should be rerun
* at 5 ps. Counts are kept in shell variables because each transient's plot
* is destroyed before the next.
let tones = vector(3)
let tones[0] = 2.4e9
let tones[1] = 5.2e9
let tones[2] = 5.8e9
let tone_count = 3
if tone > 0
  let tones[0] = tone*1e9
  let tone_count = 1
end
set tone_count = "$&tone_count"
set zero_worst = -1e9
set one_least = 1e9
set correct = 0
set sent = 0
set measured = 0
set heard = 0
set j = 0
while $j < $tone_count
  let ftone_now = tones[$j]
  let limit = 20e-12
  if ftone_now > 4e9
    let limit = 10e-12
  end
  let mhz = floor(ftone_now/1e6 + 0.5)
  alterparam ftone = $&ftone_now
  alterparam nsig = $&noise_sigma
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
    let count = $heard + 1
    set heard = "$&count"
    if level_mv < $one_least
      set one_least = "$&level_mv"
    end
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
* The levels are printed only when every bit was read.
echo "bits_sent = $sent"
echo "bits_correct = $correct"
if $measured = $tone_count & $heard = $tone_count
  echo "zero_detector_mv = $zero_worst"
  echo "one_detector_mv = $one_least"
else
  echo "ERROR: $heard ones and $measured zeros of $tone_count read, no zero_detector_mv"
end
.endc
.end
