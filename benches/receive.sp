* Rebeq receive: 10110010 at 5 mV peak from 400 ns after enable, supply ripple

.include spice/rebeq.spice

.param code=32 trim=5 en0=0 nsig=0 kick=0 tedge=0 search=0
.param f0=3.993e9 tsig=0.966n apk=10m tnoise=50p

* SUPPLY WITH RIPPLE
* 30 mV pp square at 31.2 MHz behind 0.25 ohm, off while search is set.
vdc vsup0 0 {vdd}
vrip vsup vsup0 pulse({-15m*(1 - search)} {15m*(1 - search)} 0 0.5n 0.5n 15.5256n 32.0513n)
rsup vsup vddm 0.25
vmeas vddm vdd 0

* ENABLE, CLOCK, CODE AND TRIM
* en0 lets the searches see an enabled receiver at their operating point, and
* tedge moves the first clock edge for the trim search.
ven enin 0 pwl(0 {en0*vdd} 0.2n {vdd})
ren enin en 1k
vclk clkin 0 pulse(0 {vdd} {tedge} 0.2n 0.2n 24.8n 100n)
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
* Gaussian pulses, 500 MHz wide at -10 dB (sigma 0.966 ns), 10 mV peak EMF
* behind 50 ohm, centred 3 ns after the clock edges of the ones of 10110010.
* The trim search adds a 0.3 ns kick of peak kick before its clock edge.
bpulse emf 0 v={apk*sin(6.2831853*f0*time)*(exp(-(time-403n)**2/(2*tsig**2)) + exp(-(time-603n)**2/(2*tsig**2)) + exp(-(time-703n)**2/(2*tsig**2)) + exp(-(time-1003n)**2/(2*tsig**2)))
+ + kick*sin(6.2831853*f0*time)*exp(-(time-tedge+0.5n)**2/(2*0.09e-18))}
* Devices are silent in transient, so seeded white noise stands in for the
* front end's own. Its density comes from .noise, so it is an estimate.
* It starts 10 ns before the first bit, since the wake-up before that holds
* no bit. Its samples come from a file (benches/search/noise_samples.ctl)
* through a filesource, which sets no breakpoint at each sample as trrandom
* does; at tt_1p20V_25C that halves the time steps after 390 ns. The
* filesource interpolates between samples, which passes sinc^2(f tnoise)
* where trrandom's held samples pass sinc, so hold_match scales the rms to
* give the other decks' density at the carrier.
.param hold_match={3.14159265*f0*tnoise/sin(3.14159265*f0*tnoise)}
anoise %vd([emf2 emf]) noise_samples
.model noise_samples filesource (file="noise.dat" amploffset=[0] amplscale=[{nsig*hold_match}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
vac emf3 emf2 dc 0 ac 1
rsrc emf3 rf_in 50

* RECEIVER
xdut vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4 data ready rebeq
* The trim search starts each window from an enabled operating point, where
* the sequencer's release stage would take either state. en0 holds it set
* there, as a wake-up would have left it, and clear in power-down.
.ic v(xdut.xsplit.xseq.xrelease_stage.net5)={en0*vdd}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* CODE, TRIM AND NOISE
let noise_from = 390n
let noise_until = 1200n
.include benches/search/noise_samples.ctl
* en0 holds the receiver enabled at the searches' operating point, and
* search keeps ripple edges out of the trim search's growth window.
alterparam en0=1
alterparam search=1
set tank_p = xdut.xsplit.xchain.tp
set tank_n = xdut.xsplit.xchain.tn
set strobe_node = xdut.xsplit.xchain.strobe
set clock_node = xdut.xsplit.xchain.clkq
set edge_time = 0
.include benches/search/bank_code.ctl
.include benches/search/trim.ctl
.include benches/search/noise.ctl

* TRANSIENT
alterparam en0=0
alterparam search=0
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
