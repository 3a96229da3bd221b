* Rebeq power-up and brown-out with en high and clk running

.include spice/rebeq.spice

* SUPPLY, ENABLE AND CLOCK
* The supply ramps up from zero over 100 ns. Once the receiver runs, it
* browns out to 0.5 V for 100 ns from 700 ns. en follows the supply, and
* clk runs at 10 MHz throughout, so only the sequencer's reset can hold
* clk_q back while the bias starts. The run goes on to 1.3 us, so that the
* sequencer, reset in the dip by the bias cell's supply sense, has counted
* its edges again and released clk_q (at 1220 ns at tt_1p20V_25C and
* ss_1p08V_m40C; a release a period later would leave the measurement
* without a value and fail the row).
vsup vsup 0 pwl(0 0 100n {vdd} 700n {vdd} 710n 0.5 810n 0.5 860n {vdd})
rsup vsup vdd 0.25
vbias vdd vdd_bias 0
ren vdd en 1k
vclk clkin 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 100n)
rclk clkin clk 100
rcode0 0 c0 1k
rcode1 0 c1 1k
rcode2 0 c2 1k
rcode3 0 c3 1k
rcode4 0 c4 1k
rcode5 vdd c5 1k
rsrc rf_in 0 50
xdut vdd_bias vdd vdd vdd vdd vdd vdd vdd vdd 0
+ rf_in en clk c0 c1 c2 c3 c4 c5 vdd 0 vdd 0 0 data ready rebeq_split

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save i(vbias) v(xdut.clk_q) v(xdut.bias_ok) v(vdd)
tran 0.2n 1300n
let iref = i(vbias)
wrdata powerup.dat iref v(vdd) v(xdut.clk_q) v(xdut.bias_ok)

* SETTLED BIAS AT THE FIRST CLK_Q PULSE
* The bias branch is read against its value before the first window. Once
* clk_q runs, the windows load it, so after power-up the settling time is its last
* rise through 95% before the first pulse, and a branch still short of 95%
* there fails the measurement. After the brown-out it is the first rise
* through 95%, so a pulse that comes too early gives a negative margin.
meas tran ifinal find iref at=400n
let band = 0.95*ifinal
meas tran release1 when v(xdut.clk_q)=0.6 rise=1 from=0
meas tran release2 when v(xdut.clk_q)=0.6 rise=1 from=710n
meas tran settle1 when iref=band rise=last from=0 to=release1
meas tran settle2 when iref=band rise=1 from=710n
meas tran biasok1 when v(xdut.bias_ok)=0.6 rise=1 from=0

let powerup_margin_ns = (release1 - settle1)*1e9
let brownout_margin_ns = (release2 - settle2)*1e9
let powerup_settle_ns = settle1*1e9
let powerup_bias_ok_ns = biasok1*1e9
let powerup_release_ns = release1*1e9
echo "powerup_settle_ns = $&powerup_settle_ns"
echo "powerup_bias_ok_ns = $&powerup_bias_ok_ns"
echo "powerup_release_ns = $&powerup_release_ns"
echo "powerup_margin_ns = $&powerup_margin_ns"
echo "brownout_margin_ns = $&brownout_margin_ns"
.endc
.end
