* Rebeq zero run: 32 bits with a one every eighth, from an enabled operating point, supply ripple

.include spice/rebeq.spice

.param code=32 trim=5 nsig=0 kick=0
.param f0=3.993e9 tsig=0.966n tnoise=50p
.param tedge=10n period=100n tripple=32.0513n

* STIMULUS SETTINGS
* peak is a one's pulse peak at the matched input in mV, so the EMF is twice
* that. live stays 0 through the searches, whose trim trials would otherwise
* see the first one's pulse, and search keeps the ripple off there as in the
* receive bench.
.param peak=5 live=0 search=0
.param apk={2m*peak*live}
.param first={10n + 3n} step={8*period}
.csparam peak={peak}

* SUPPLY WITH RIPPLE
* 30 mV pp square at 31.2 MHz behind 0.25 ohm, as in the receive bench. The
* bit period is 3.12 ripple periods, so the ripple edge walks through every
* phase of the bit over eight bits.
vdc vsup0 0 {vdd}
vrip vsup vsup0 pulse({-15m*(1 - search)} {15m*(1 - search)} 0 0.5n 0.5n 15.5256n {tripple})
rsup vsup vddm 0.25
vmeas vddm vdd 0

* ENABLE, CLOCK, CODE AND TRIM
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
* Ones at bits 0, 8, 16 and 24, centred 3 ns after their clock edges, with
* the first edge at 10 ns. The trim search adds a 0.3 ns kick of peak kick
* before its clock edge.
bpulse emf 0 v={apk*sin(6.2831853*f0*time)*(exp(-(time-first)**2/(2*tsig**2))
+ + exp(-(time-first-step)**2/(2*tsig**2)) + exp(-(time-first-2*step)**2/(2*tsig**2))
+ + exp(-(time-first-3*step)**2/(2*tsig**2)))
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
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* CODE, TRIM AND NOISE
set tank_p = xdut.tp
set tank_n = xdut.tn
set strobe_node = xdut.strobe
set clock_node = clk
set edge_time = 10n
alterparam search = 1
.include benches/search/bank_code.ctl
.include benches/search/trim.ctl
.include benches/search/noise.ctl

* TRANSIENT
* The step limit is 5 ps, a quarter of the receive bench's. At 20 ps a zero
* grown from the seeded noise came out at 0.58 of its 5 ps envelope, the same
* noise sample for sample, at ff_1p32V_m40C, and a weak one at 0.80.
alterparam search = 0
alterparam live = 1
reset
save v(xdut.tp) v(xdut.tn) v(xdut.det_p) v(xdut.det_n) v(xdut.strobe) v(clk) v(xdut.decision) v(data)
tran 5p 3170n 0 5p
let vtank = v(xdut.tp) - v(xdut.tn)
let vdet = v(xdut.det_p) - v(xdut.det_n)
wrdata zero_run.dat vtank vdet v(xdut.strobe) v(clk) v(xdut.decision) v(data)
echo "one_peak_mv = $&peak"
.endc
.end
