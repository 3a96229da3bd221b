* Rebeq bias start-up from power-down and from a supply ramp

.include spice/rebeq.spice

* SUPPLY AND ENABLE
* Case 1: supply up, en rises at 50 ns. Case 2: with en high, the supply
* drops to zero at 300 ns and ramps back to vdd from 400 to 500 ns.
vsup vsup 0 pwl(0 {vdd} 300n {vdd} 301n 0 400n 0 500n {vdd})
rsup vsup vdd 0.25
vbias vdd vdd_bias 0
ven enin 0 pwl(0 0 50n 0 50.2n {vdd})
ren enin en 1k

* RECEIVER
* The reference is judged by its own branch, which carries its four
* mirror outputs into their blocks. clk is held low.
vclk clkin 0 0
rclk clkin clk 100
rcode0 0 c0 1k
rcode1 0 c1 1k
rcode2 0 c2 1k
rcode3 0 c3 1k
rcode4 0 c4 1k
rcode5 vdd c5 1k
rsrc rf_in 0 50
xdut vdd_bias vdd vdd vdd vdd vdd vdd vdd vdd 0
+ rf_in en clk c0 c1 c2 c3 c4 c5 0 0 0 0 0 data ready rebeq_split

.control
tran 0.2n 800n
let iref = i(vbias)

* final values just before each disturbance
meas tran ifinal1 find iref at=290n
meas tran ifinal2 find iref at=790n
let lo1 = 0.95*ifinal1
let lo2 = 0.95*ifinal2

* last entry into the band from below
meas tran t1 when iref=lo1 rise=last from=50n to=290n
meas tran t2 when iref=lo2 rise=last from=400n to=790n
let settle_en = (t1 - 50n)*1e9
let settle_ramp = (t2 - 400n)*1e9
let iref_ua = ifinal1*1e6
echo "bias_branch_ua = $&iref_ua"
echo "settle_en_ns = $&settle_en"
echo "settle_ramp_ns = $&settle_ramp"
let worst = settle_en
if settle_ramp > settle_en
  let worst = settle_ramp
end
echo "settle_ns = $&worst"

* BIAS-GOOD AFTER EN
* The sequencer counts clk edges from bias_ok, so it must come before the
* clk edge that follows en to give the first window 400 ns after en.
let half = 0.5*v(vdd)[0]
meas tran bias_ok_at when v(xdut.bias_ok)=$&half rise=1 from=50n to=290n
let bias_ok_ns = (bias_ok_at - 50n)*1e9
echo "bias_ok_ns = $&bias_ok_ns"
.endc
.end
