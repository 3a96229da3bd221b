* Rebeq 5 ns en drop inside the first quench window

.include spice/rebeq.spice

.param code=32 trim=5 en0=0 kick=0 tedge=0 search=0
.param f0=3.993e9 tsig=0.966n apk=10m

* SUPPLY
vdc vsup 0 {vdd}
rsup vsup vddm 0.25
vmeas vddm vdd 0

* ENABLE, CLOCK, CODE AND TRIM
* en rises at 0 and drops for 5 ns at 405 ns, inside the window of the clk
* edge at 400 ns, the first window that the sequencer releases.
ven enin 0 pwl(0 {en0*vdd} 0.2n {vdd} 405n {vdd} 405.2n 0 410n 0 410.2n {vdd})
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
* A one in every period, so that any decision that leaks to data while
* ready is low shows as a high data bit. The pulses are off while search is
* set, and the trim search adds its kick.
bpulse emf 0 v={(1 - search)*apk*sin(6.2831853*f0*time)*exp(-(time - 100n*floor(time/100n) - 3n)**2/(2*tsig**2))
+ + kick*sin(6.2831853*f0*time)*exp(-(time-tedge+0.5n)**2/(2*0.09e-18))}
vac emf2 emf dc 0 ac 1
rsrc emf2 rf_in 50

* RECEIVER
xdut vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4 data ready rebeq
.ic v(xdut.xsplit.xseq.xrelease_stage.net5)={en0*vdd}

.control
option reltol=1e-4

* CODE AND TRIM
alterparam en0=1
alterparam search=1
set tank_p = xdut.xsplit.xchain.tp
set tank_n = xdut.xsplit.xchain.tn
set strobe_node = xdut.xsplit.xchain.strobe
set clock_node = xdut.xsplit.xchain.clkq
set edge_time = 0
.include benches/search/bank_code.ctl
.include benches/search/trim.ctl

* TRANSIENT
alterparam en0=0
alterparam search=0
reset
save v(data) v(ready) v(en) v(xdut.xsplit.clk_q)
tran 10p 1000n 0 20p

* DATA WHILE READY IS LOW
* From the drop until ready rises again, data must stay low.
let half = 0.5*maximum(v(ready))
meas tran ready_rise when v(ready)=$&half rise=1 from=410n
meas tran data_low_ready_max max v(data) from=405n to=$&ready_rise
meas tran data_rise when v(data)=$&half rise=1 from=410n
let data_low_ready_mv = 1e3*data_low_ready_max
let ready_again_ns = ready_rise*1e9
let data_again_ns = data_rise*1e9
echo "data_low_ready_mv = $&data_low_ready_mv"
echo "ready_again_ns = $&ready_again_ns"
echo "data_again_ns = $&data_again_ns"
.endc
.end
