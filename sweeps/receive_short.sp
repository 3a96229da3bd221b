* Rebeq short receive: two bits from an enabled operating point, supply ripple

.include spice/rebeq.spice

.param code=32 trim=5 nsig=0 kick=0
.param f0=3.993e9 tsig=0.966n apk=10m tnoise=50p

* STIMULUS SETTINGS
* centre is the pulse centre after each clock edge and rphase the time from the
* second clock edge to the next rising edge of the ripple, both in ns, so that
* rphase sets the ripple seen by the zero of the default pattern. first and
* second are the two bits.
.param centre=3 rphase=0 first=1 second=0 whole=0 search=0
.param pulse_ns={centre} ripple_ns={rphase}
.param tedge=10n period=100n tripple=32.0513n
.param tphase={tedge + period + ripple_ns*1n}
.param rdelay={tphase - tripple*floor(tphase/tripple)}
.csparam tedge={tedge} period={period} tripple={tripple} rdelay={rdelay}
.csparam first={first} second={second} whole={whole}

* SUPPLY WITH RIPPLE
* 30 mV pp square at 31.2 MHz behind 0.25 ohm, as in the receive bench, off
* while search is set.
vdc vsup0 0 {vdd}
vrip vsup vsup0 pulse({-15m*(1 - search)} {15m*(1 - search)} {rdelay} 0.5n 0.5n 15.5256n {tripple})
rsup vsup vddm 0.25
vmeas vddm vdd 0

* ENABLE, CLOCK AND CODE
* en is high from the operating point on, so the first edge needs no wake-up.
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
* Gaussian pulses as in the receive bench, 10 mV peak EMF behind 50 ohm,
* centred centre ns after the edge of each bit that is a one.
.param t1={tedge + pulse_ns*1n} t2={tedge + period + pulse_ns*1n}
* The trim search adds a 0.3 ns kick of peak kick before its clock edge.
bpulse emf 0 v={(1 - search)*apk*sin(6.2831853*f0*time)*(first*exp(-(time-t1)**2/(2*tsig**2)) + second*exp(-(time-t2)**2/(2*tsig**2)))
+ + kick*sin(6.2831853*f0*time)*exp(-(time-tedge+0.5n)**2/(2*0.09e-18))}
* Seeded white noise stands in for the silent devices. Its density comes
* from .noise.
vnoise emf2 emf dc 0 trrandom(2 {tnoise} 0 {nsig} 0)
vac emf3 emf2 dc 0 ac 1
rsrc emf3 rf_in 50

* RECEIVER
xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4
+ data en bias_ok rebeq_chain

.control
option reltol=1e-4

* CODE, TRIM AND NOISE
* search keeps the pulses and the ripple edges out of the trim search's
* growth window, whose clock edge moves them both.
alterparam search=1
set tank_p = xdut.tp
set tank_n = xdut.tn
set strobe_node = xdut.strobe
set clock_node = clk
set edge_time = 10n
.include benches/search/bank_code.ctl
.include benches/search/trim.ctl
.include benches/search/noise.ctl
alterparam search=0

* TRANSIENT
reset
save v(xdut.det_p) v(xdut.det_n) v(xdut.strobe) v(xdut.decision) v(data) v(vddm) i(vmeas)
* whole runs both periods to their end, for the average power
let stop = tedge + period + 28n
if whole > 0
  let stop = tedge + 2*period
end
tran 10p $&stop 0 10p
let vdet = v(xdut.det_p) - v(xdut.det_n)
let half = 0.5*v(vddm)[0]

* BITS
* The strobe is the first rising crossing of vdd/2 after the edge. The latch
* output is read just before clk falls, and data 2 ns after it.
let sent = vector(2)
let sent[0] = first
let sent[1] = second
let correct = 0
let k = 0
while k < 2
  let edge = tedge + k*period
  let late = edge + 40n
  let tstrobe = -1
  let dstrobe = -99
  let latch = -99
  let dataout = -99
  meas tran tstrobe when v(xdut.strobe)=half rise=1 from=$&edge to=$&late
  if tstrobe > edge
    meas tran dstrobe find vdet at=$&tstrobe
  end
  let tlatch = edge + 24n
  let tdata = edge + 27n
  meas tran latch find v(xdut.decision) at=$&tlatch
  meas tran dataout find v(data) at=$&tdata
  if tstrobe < edge | latch = -99 | dataout = -99
    echo "ERROR: no strobe or no output read for bit $&k"
  else
    let decision = 0
    if latch > half
      let decision = 1
    end
    let received = 0
    if dataout > half
      let received = 1
    end
    if received = sent[$&k]
      let correct = correct + 1
    end

* next ripple edge after the clock edge, and whether it rises
* Edges are timed at the middle of their 0.5 ns ramps.
    let halves = ceil((edge - rdelay - 0.25n)/(tripple/2))
    let ripple_edge = (rdelay + 0.25n + halves*tripple/2 - edge)*1e9
    let rising = 1 - (halves - 2*floor(halves/2))
    let delay_ns = (tstrobe - edge)*1e9
    let detector_mv = dstrobe*1e3
    let bit = sent[$&k]
    echo "bit{$&k}_sent = $&bit"
    echo "bit{$&k}_decision = $&decision"
    echo "bit{$&k}_detector_mv = $&detector_mv"
    echo "bit{$&k}_received = $&received"
    echo "bit{$&k}_strobe_ns = $&delay_ns"
    echo "bit{$&k}_ripple_edge_ns = $&ripple_edge"
    echo "bit{$&k}_ripple_rising = $&rising"
  end
  let k = k + 1
end
echo "bits_correct = $&correct"

* AVERAGE POWER
* One and zero over two whole periods, 50% ones at 10 Mb/s.
if whole > 0
  let psup = v(vddm)*i(vmeas)
  let power_from = tedge
  let power_to = tedge + 2*period
  meas tran power_avg avg psup from=$&power_from to=$&power_to
  let power_mw = power_avg*1e3
  echo "power_mw = $&power_mw"
end
.endc
.end
