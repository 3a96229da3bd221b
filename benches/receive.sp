* Rebeq receive: 10110010 at 5 mV peak from 400 ns after enable, supply ripple

.include spice/rebeq.spice

.param code=32 en0=0 nsig=0
.param f0=3.993e9 tsig=0.966n apk=10m tnoise=50p

* SUPPLY WITH RIPPLE
* 30 mV pp square at 31.2 MHz behind 0.25 ohm.
vdc vsup0 0 {vdd}
vrip vsup vsup0 pulse(-15m 15m 0 0.5n 0.5n 15.5256n 32.0513n)
rsup vsup vddm 0.25
vmeas vddm vdd 0

* ENABLE, CLOCK AND CODE
* en0 lets the AC and noise runs see an enabled receiver at their operating point.
ven enin 0 pwl(0 {en0*vdd} 0.2n {vdd})
ren enin en 1k
vclk clkin 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 100n)
rclk clkin clk 100
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* RF SOURCE
* Gaussian pulses, 500 MHz wide at -10 dB (sigma 0.966 ns), 10 mV peak EMF
* behind 50 ohm, centred 3 ns after the clock edges of the ones of 10110010.
bpulse emf 0 v={apk*sin(6.2831853*f0*time)*(exp(-(time-403n)**2/(2*tsig**2)) + exp(-(time-603n)**2/(2*tsig**2)) + exp(-(time-703n)**2/(2*tsig**2)) + exp(-(time-1003n)**2/(2*tsig**2)))}
* Devices are silent in transient, so seeded white noise stands in for the
* front end's own. Its density comes from .noise below, so it is an estimate.
* It starts 10 ns before the first bit, because each of its samples is a
* time step and the wake-up before that holds no bit.
vnoise emf2 emf dc 0 trrandom(2 {tnoise} 390n {nsig} 0)
vac emf3 emf2 dc 0 ac 1
rsrc emf3 rf_in 50

* RECEIVER
xdut vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 data ready rebeq

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* BANK CODE BY AC RESONANCE
* Frequency rises with code: bisect for the last code at or below f0, then
* keep whichever neighbour lies closer.
* results kept in the const plot, since each analysis opens a plot of its own
let flo_keep = 0
let fhi_keep = 0
let best = 0
let fbest = 0
let sigma = 0
let en_nv = 0
alterparam en0=1
let lo = 0
let hi = 63
let steps = 0
while hi - lo > 1
  let mid = floor((lo + hi)/2)
  alterparam code = $&mid
  reset
  ac lin 321 3.2G 4.8G
  let tank_ac = mag(v(xdut.xsplit.xchain.tp) - v(xdut.xsplit.xchain.tn))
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
let tank_ac = mag(v(xdut.xsplit.xchain.tp) - v(xdut.xsplit.xchain.tn))
meas ac flo max_at tank_ac
let flo_keep = flo
alterparam code = $&hi
reset
ac lin 321 3.2G 4.8G
let tank_ac = mag(v(xdut.xsplit.xchain.tp) - v(xdut.xsplit.xchain.tn))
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
* The density is the rms of the spectrum over the band. ngspice's own
* integrated total read it 1.8 times low at tt_1p20V_25C, where the tank's
* gain peaks inside the band, and nan at the slow cold corner.
noise v(xdut.xsplit.xchain.tp, xdut.xsplit.xchain.tn) vac lin 41 3.5G 4.5G
setplot previous
let density = sqrt(mean(inoise_spectrum^2))
let sigma = density*sqrt(1/(2*50p))
let en_nv = density*1e9
echo "input_noise_nv = $&en_nv"
setplot const
if sigma > 0
else
  echo "error: no input noise from .noise"
  quit 1
end

* TRANSIENT
alterparam en0=0
alterparam nsig = $&sigma
reset
save v(xdut.xsplit.xchain.tp) v(xdut.xsplit.xchain.tn) v(xdut.xsplit.xchain.det_p) v(xdut.xsplit.xchain.det_n) v(xdut.xsplit.xchain.strobe)
+ v(xdut.xsplit.xchain.clkq) v(xdut.xsplit.xchain.decision) v(data) v(vddm) i(vmeas)
* A 20 ps step limit gave the figures of a 10 ps run within 1% at tt_1p20V_25C
* for three quarters of its CPU time.
tran 10p 1200n 0 20p
let vtank = v(xdut.xsplit.xchain.tp) - v(xdut.xsplit.xchain.tn)
let vdet = v(xdut.xsplit.xchain.det_p) - v(xdut.xsplit.xchain.det_n)
let psup = v(vddm)*i(vmeas)
wrdata receive.dat vtank vdet v(xdut.xsplit.xchain.strobe) v(xdut.xsplit.xchain.clkq) v(xdut.xsplit.xchain.decision) v(data) psup
.endc
.end
