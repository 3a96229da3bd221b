Rebeq oscillator tuning over the 64 bank codes
.include spice/rebeq.spice

* SUPPLY AND TANK
vdd vdd 0 {vdd}
xcoilp vdd tp coil l=1n
xcoiln vdd tn coil l=1n

* TANK LOADS AND TAIL AT THE PLATEAU
* The receiver's own front end and detector load the tank. The quench holds
* the tail at its plateau because clk is held high.
xbias vdd 0 vdd ib_lna ib_s2d ib_quench ib_det bias_ok bias
xls rf_in 0 coil l=10n
rsrc rf_in 0 50
xlna vdd 0 vdd rf_in lna_out ib_lna lna
xld vdd lna_out coil l=2n
xs2d vdd 0 lna_out tp tn ib_s2d vdd s2d
xdet vdd 0 tp tn det_p det_n ib_det envdet
* trim 5, the plateau of 15 units
xquench vdd 0 vdd vdd ib_quench vtail strobe bias_ok vdd 0 vdd 0 0 quench

* CODE SOURCES
* Each code bit is a sweep source in series with a fine-run source, and alterparam
* silences one of the two. The sweep counts down from 63 in blocks of eight codes.
* A code whose thermometer bits changed gets the long window and one whose b2
* changed the middle one, because the x1 decoder gates drive the bank slowly.
.param sweep=1 top=63 tstart=8n edge=50p
.param long=7n middle=4.2n short=3.2n block={long+middle+6*short} window=6n
.csparam tstart={tstart} long={long} middle={middle} short={short} window={window}
.param e7={long} e6={e7+short} e5={e6+short} e4={e5+short} e3={e4+middle} e2={e3+short} e1={e2+short}
vsweep0 code0 fine0 pwl(0 0 {edge} {sweep*vdd} {e7} {sweep*vdd} {e7+edge} 0 {e6} 0 {e6+edge} {sweep*vdd}
+ {e5} {sweep*vdd} {e5+edge} 0 {e4} 0 {e4+edge} {sweep*vdd} {e3} {sweep*vdd} {e3+edge} 0
+ {e2} 0 {e2+edge} {sweep*vdd} {e1} {sweep*vdd} {e1+edge} 0 {block} 0) r=0 td={tstart}
vsweep1 code1 fine1 pwl(0 0 {edge} {sweep*vdd} {e6} {sweep*vdd} {e6+edge} 0 {e4} 0 {e4+edge} {sweep*vdd}
+ {e2} {sweep*vdd} {e2+edge} 0 {block} 0) r=0 td={tstart}
vsweep2 code2 fine2 pwl(0 0 {edge} {sweep*vdd} {e4} {sweep*vdd} {e4+edge} 0 {block} 0) r=0 td={tstart}
vsweep3 code3 fine3 pulse({sweep*vdd} 0 {tstart+block} {edge} {edge} {block-edge} {2*block})
vsweep4 code4 fine4 pulse({sweep*vdd} 0 {tstart+2*block} {edge} {edge} {2*block-edge} {4*block})
vsweep5 code5 fine5 pulse({sweep*vdd} 0 {tstart+4*block} {edge} {edge} {4*block-edge} {8*block})

* The fine run counts down from top in equal windows.
.func bit(n,k) {(1-sweep)*(floor(n/2^k) - 2*floor(n/2^(k+1)))}
.func flip(n,k) {tstart + (n - 2^k*floor(n/2^k) + 1)*window}
vfine0 fine0 0 pulse({vdd*bit(top,0)} {vdd*(1-sweep-bit(top,0))} {flip(top,0)} {edge} {edge} {1*window-edge} {2*window})
vfine1 fine1 0 pulse({vdd*bit(top,1)} {vdd*(1-sweep-bit(top,1))} {flip(top,1)} {edge} {edge} {2*window-edge} {4*window})
vfine2 fine2 0 pulse({vdd*bit(top,2)} {vdd*(1-sweep-bit(top,2))} {flip(top,2)} {edge} {edge} {4*window-edge} {8*window})
vfine3 fine3 0 pulse({vdd*bit(top,3)} {vdd*(1-sweep-bit(top,3))} {flip(top,3)} {edge} {edge} {8*window-edge} {16*window})
vfine4 fine4 0 pulse({vdd*bit(top,4)} {vdd*(1-sweep-bit(top,4))} {flip(top,4)} {edge} {edge} {16*window-edge} {32*window})
vfine5 fine5 0 pulse({vdd*bit(top,5)} {vdd*(1-sweep-bit(top,5))} {flip(top,5)} {edge} {edge} {32*window-edge} {64*window})

rcode0 code0 c0 1k
rcode1 code1 c1 1k
rcode2 code2 c2 1k
rcode3 code3 c3 1k
rcode4 code4 c4 1k
rcode5 code5 c5 1k
xdecoder c0 c1 c2 c3 c4 c5 b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd 0 bank_decoder

* OSCILLATOR
xcore vdd 0 tp tn vtail vdd b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 osc_core
ikick tp 0 pulse(0 5m 0.2n 20p 20p 100p 1)

.option noinit

.control
set target = 3993e6
set failed = 0

* SWEEP OF ALL CODES AT 10 PS
* Each window ends with 2 ns in which six periods are timed. A trig/targ measure
* keeps the precision that two absolute crossing times lose late in the run.
save v(tp) v(tn)
let stop = tstart + 8*(long + middle + 6*short)
let hsweep = 10p
tran $&hsweep $&stop 0 $&hsweep
let vd = v(tp) - v(tn)
let freq = 0*vector(64)
let wstart = tstart
let m = 0
while m < 64
  let code = 63 - m
  let length = short
  if code % 4 = 3
    let length = middle
  end
  if code % 8 = 7
    let length = long
  end
  let settle = length - 2e-9
  let from = wstart + settle
  let wend = wstart + length
  let span = 0
  meas tran span trig vd val=0 rise=1 td=$&from targ vd val=0 rise=7 td=$&from
  meas tran first when vd=0 rise=7 td=$&from
  if span <= 0 | first > wend
    echo "no oscillation measured at code $&code"
    set failed = 1
  else
    let freq[$&code] = 6/span
  end
  let wstart = wend
  let m = m + 1
end
* Fixed trapezoidal steps of h read an LC tank at tan(pi f h)/(pi h) as f, about
* 21 MHz low at 10 ps. Each sweep frequency is mapped back before the best code
* is chosen, and sweep_offset_mhz below is what the fine run still finds.
let freq = tan(pi*freq*hsweep)/(pi*hsweep)
echo "sweep $&freq"
let step = freq[1,63] - freq[0,62]
let max_step_mhz = vecmax(step)/1e6
let min_step_mhz = vecmin(step)/1e6
let range_mhz = (freq[63] - freq[0])/1e6
let sweep_low_mhz = freq[0]/1e6
let sweep_high_mhz = freq[63]/1e6
let error = abs(freq - $target)
let best = 0
let n = 0
while n < 64
  if error[n] < error[best]
    let best = n
  end
  let n = n + 1
end
let sweep_best_mhz = freq[best]/1e6
set best = "$&best"
set max_step_mhz = "$&max_step_mhz"
set min_step_mhz = "$&min_step_mhz"
set range_mhz = "$&range_mhz"
set sweep_low_mhz = "$&sweep_low_mhz"
set sweep_high_mhz = "$&sweep_high_mhz"
set sweep_best_mhz = "$&sweep_best_mhz"

* FINE RUN AT 1 PS
* The best code of the sweep and its two neighbours, counting down from top.
let top = $best + 1
if top > 63
  let top = 63
end
if top < 2
  let top = 2
end
set top = "$&top"
alterparam sweep = 0
alterparam top = $top
reset
save v(tp) v(tn)
let stop = tstart + 3*window
tran 1p $&stop 0 1p
let vd = v(tp) - v(tn)
let fine = 0*vector(3)
let j = 0
while j < 3
  let from = tstart + (j + 1)*window - 2e-9
  let wend = tstart + (j + 1)*window
  let span = 0
  meas tran span trig vd val=0 rise=1 td=$&from targ vd val=0 rise=6 td=$&from
  meas tran first when vd=0 rise=6 td=$&from
  if span <= 0 | first > wend
    echo "no oscillation measured in fine window $&j"
    set failed = 1
  else
    let fine[$&j] = 5/span
  end
  let j = j + 1
end
let finecode = $top - vector(3)
echo "fine run codes $&finecode at $&fine Hz"

* FIGURES
if $failed = 0
  let near = abs(fine - $target)
  let error_mhz = vecmin(near)/1e6
  let pick = 0
  if near[1] < near[pick]
    let pick = 1
  end
  if near[2] < near[pick]
    let pick = 2
  end
  let best_code = finecode[pick]
  let best_freq_mhz = fine[pick]/1e6
  let sweep_offset_mhz = $sweep_best_mhz - fine[$top - $best]/1e6
  echo "error_mhz = $&error_mhz"
  echo "max_step_mhz = $max_step_mhz"
  echo "range_mhz = $range_mhz"
  echo "best_code = $&best_code"
  echo "best_freq_mhz = $&best_freq_mhz"
  echo "min_step_mhz = $min_step_mhz"
  echo "sweep_low_mhz = $sweep_low_mhz"
  echo "sweep_high_mhz = $sweep_high_mhz"
  echo "sweep_offset_mhz = $&sweep_offset_mhz"
else
  echo "tuning bench failed, no figures"
end
.endc
.end
