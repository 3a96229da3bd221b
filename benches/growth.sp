* Rebeq growth of a zero from the conductance crossing to the strobe

.include spice/rebeq.spice

.param code=32 trim=8 f0=3.993e9 tedge=3n kick=0 tsig=0.3n

* SUPPLY, ENABLE AND CLOCK
* The receiver starts from its enabled operating point with clk low, so the
* ramp sits at its pre-bias when the one clock edge comes.
vsup vsup 0 {vdd}
rsup vsup vdd 0.25
ven enin 0 {vdd}
ren enin en 1k
vclk clkin 0 pulse(0 {vdd} {tedge} 0.2n 0.2n 24.8n 100n)
rclk clkin clk 100

* CODE AND TRIM PINS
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

* KICK
* A short carrier burst, far smaller than a one, ends before the tank turns
* regenerative. Its envelope then falls to the crossing and grows to the strobe,
* all of it linear.
bkick emf 0 v={kick*sin(6.2831853*f0*time)*exp(-(time-tedge+0.5n)**2/(2*tsig**2))}
vac emf2 emf dc 0 ac 1
rsrc emf2 rf_in 50

xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4
+ data en bias_ok rebeq_chain

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4
set tank_p = xdut.tp
set tank_n = xdut.tn
set strobe_node = xdut.strobe
set clock_node = clk
set edge_time = 3n
.include benches/search/bank_code.ctl
.include benches/search/trim.ctl

* KICKED CLOCK EDGE
alterparam kick = 10u
reset
tran 5p 17n 0 5p
let vtank = v(xdut.tp) - v(xdut.tn)
wrdata growth.dat vtank v(xdut.strobe) v(clk)

.endc
.end
