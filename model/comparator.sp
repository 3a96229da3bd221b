Rebeq model characterisation: comparator trip point, no mismatch

.include setup.spice

.param vdiff=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
xbias vdd 0 en iblna ibs2d ibquench ib bias_ok bias

* DETECTOR AT REST AS SOURCE
* The trip point is read at the comparator pins, with the series source
* adding the trial difference to the detector's rest output.
rtp vdd tp 100
rtn vdd tn 100
xdet vdd 0 tp tn outp outn ib envdet
vdiff inp outp {vdiff}
vsame inn outn 0

* STROBE THROUGH A KIT DRIVER
vclk clk 0 pwl(0 0 0.6n 0 0.7n {vdd})
xdrv strobe clk vdd 0 sg13g2_buf_2
xcmp vdd 0 inp inn strobe out comparator
xff q qn 0 out vdd vdd 0 sg13g2_dfrbp_1

.control
set lo = -0.01
set hi = 0.06
set failed = 0

* REST OUTPUT
op
let rest = 1000*(v(outp) - v(outn))
echo "det_rest_mv = $&rest"
destroy all

* BISECTION OF THE TRIP POINT
* The bracket must give a zero at its low end and a one at its high end.
foreach trial $lo $hi
  alterparam vdiff = $trial
  reset
  save v(xcmp.op) v(xcmp.on) v(vdd)
  tran 20p 3n
  let split = -99
  let gap = v(xcmp.on) - v(xcmp.op)
  meas tran split find gap at=2.9n
  let half = 0.5*v(vdd)[0]
  if split = -99 or abs(split) < half
    set failed = 1
  end
  echo "bracket_split_v = $&split"
  destroy all
end
set k = 0
while $k < 7
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  save v(xcmp.op) v(xcmp.on) v(vdd)
  tran 20p 3n
  let split = -99
  let gap = v(xcmp.on) - v(xcmp.op)
  meas tran split find gap at=2.9n
  if split = -99
    set failed = 1
  end
  if split > 0
    set hi = $mid
  else
    set lo = $mid
  end
  let next = $k + 1
  set k = "$&next"
  destroy all
end
if $failed = 1
  echo "error: the comparator did not decide"
  quit 1
end
let trip = 1000*($lo + $hi)/2
echo "trip_mv = $&trip"
quit 0
.endc
.end
