Rebeq model characterisation: detector law against tank amplitude

.include setup.spice

.param amp=0 grow=0 rate=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
xbias vdd 0 en iblna ibs2d ibquench ib bias_ok bias

* TANK DRIVE
* A carrier of amp peak, differential, from 1 ns on, behind the tank's own
* impedance of about 100 ohm a side.
venv env 0 pwl(0 0 1n 0 1.1n {amp})
bgrow genv 0 v = {grow}*exp({rate}*1e9*(time - 6n))
bcar car 0 v = (v(env) + v(genv))/2*sin(2*pi*3.993e9*time)
etp tpsrc vdd car 0 1
etn tnsrc vdd car 0 -1
rtp tpsrc tp 100
rtn tnsrc tn 100

* DETECTOR WITH ITS COMPARATOR LOAD, STROBE LOW
xdet vdd 0 tp tn outp outn ib envdet
vstrobe strobe 0 0
xcmp vdd 0 outp outn strobe out comparator

.control
set failed = 0
foreach a 40 80 150 250 400 700
  let av = $a/1000
  alterparam amp = $&av
  reset
  save v(outp) v(outn)
  tran 10p 6.5n
  let level = -1
  let dd = v(outp) - v(outn)
  meas tran level avg dd from=5.5n to=6.5n
  if level = -1
    set failed = 1
  end
  let lmv = 1000*level
  echo "det_level_a{$a}_mv = $&lmv"
  destroy all
end
alterparam amp = 0

* GROWING ENVELOPE
* 200 mV at 6 ns, growing at 0.5 and 1 Np/ns as a zero or a weak one grows
* into the strobe. The level is averaged over one period of twice the
* carrier, centred on 6 ns, and the static law over it gives the lag.
alterparam grow = 0.2
foreach tag 05 10
  let rv = $tag/10
  alterparam rate = $&rv
  reset
  save v(outp) v(outn)
  tran 10p 6.5n
  let level = -1
  let dd = v(outp) - v(outn)
  meas tran level avg dd from=5.9375n to=6.0625n
  if level = -1
    set failed = 1
  end
  let lmv = 1000*level
  echo "det_grow_{$tag}_mv = $&lmv"
  destroy all
end
if $failed = 1
  echo "error: a detector level was not measured"
  quit 1
end
quit 0
.endc
.end
