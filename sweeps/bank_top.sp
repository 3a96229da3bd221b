Rebeq bank steps over the top sixteen codes
.include spice/rebeq.spice

* SUPPLY, ENABLE AND CLOCK
* The whole receiver loads the tank as in operation. clk is held high, so the
* quench holds the tail at its plateau.
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
vclk clkin 0 {vdd}
rclk clkin clk 100
rsrc rf_in 0 50

* CODE SOURCES
* Codes 63 down to 48 in two blocks of eight. code5 and code4 stay high. A code
* whose thermometer bits changed gets the long window and one whose b2 changed
* the middle one, because the decoder gates drive the bank slowly.
.param tstart=8n edge=50p
.param long=7n middle=4.2n short=3.2n block={long+middle+6*short}
.csparam tstart={tstart} long={long} middle={middle} short={short}
.param e7={long} e6={e7+short} e5={e6+short} e4={e5+short} e3={e4+middle} e2={e3+short} e1={e2+short}
vcode0 code0 0 pwl(0 0 {edge} {vdd} {e7} {vdd} {e7+edge} 0 {e6} 0 {e6+edge} {vdd}
+ {e5} {vdd} {e5+edge} 0 {e4} 0 {e4+edge} {vdd} {e3} {vdd} {e3+edge} 0
+ {e2} 0 {e2+edge} {vdd} {e1} {vdd} {e1+edge} 0 {block} 0) r=0 td={tstart}
vcode1 code1 0 pwl(0 0 {edge} {vdd} {e6} {vdd} {e6+edge} 0 {e4} 0 {e4+edge} {vdd}
+ {e2} {vdd} {e2+edge} 0 {block} 0) r=0 td={tstart}
vcode2 code2 0 pwl(0 0 {edge} {vdd} {e4} {vdd} {e4+edge} 0 {block} 0) r=0 td={tstart}
vcode3 code3 0 pwl(0 {vdd} {tstart+block} {vdd} {tstart+block+edge} 0)
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}

rcode0 code0 c0 1k
rcode1 code1 c1 1k
rcode2 code2 c2 1k
rcode3 code3 c3 1k
rcode4 code4 c4 1k
rcode5 code5 c5 1k

* RECEIVER
* The kick reaches the tank node inside the receiver by its flattened name.
* trim 5, the plateau of 15 units
xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5
+ vdd 0 vdd 0 0 data en bias_ok rebeq_chain
ikick xdut.tp 0 pulse(0 5m 0.2n 20p 20p 100p 1)

.option noinit

.control
set failed = 0

* SWEEP AT 5 PS
* Steps come from the 5 ps run, whose frequency error is common to
* neighbouring codes. Six periods are timed at the end of each window.
save v(xdut.tp) v(xdut.tn)
let stop = tstart + 2*(long + middle + 6*short)
tran 5p $&stop 0 5p
let vd = v(xdut.tp) - v(xdut.tn)
let freq = 0*vector(16)
let wstart = tstart
let m = 0
while m < 16
  let code = 63 - m
  let length = short
  if code % 4 = 3
    let length = middle
  end
  if code % 8 = 7
    let length = long
  end
  let from = wstart + length - 2e-9
  let wend = wstart + length
  let span = 0
  let first = 1
  meas tran span trig vd val=0 rise=1 td=$&from targ vd val=0 rise=7 td=$&from
  meas tran first when vd=0 rise=7 td=$&from
  if span <= 0 | first > wend
    echo "ERROR: no oscillation measured at code $&code"
    set failed = 1
  else
    let index = code - 48
    let freq[$&index] = 6/span
    let mhz = 6/span/1e6
    echo "code{$&code}_mhz = $&mhz"
  end
  let wstart = wend
  let m = m + 1
end

* FIGURES
if $failed = 0
  let step = freq[1,15] - freq[0,14]
  let max_step_mhz = vecmax(step)/1e6
  let min_step_mhz = vecmin(step)/1e6
  let top_range_mhz = (freq[15] - freq[0])/1e6
  echo "max_step_mhz = $&max_step_mhz"
  echo "min_step_mhz = $&min_step_mhz"
  echo "top_range_mhz = $&top_range_mhz"
end
.endc
.end
