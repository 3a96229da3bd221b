Comparator trip point and offset, driven from the envelope detector

* typical trip point with no mismatch, inp less inn at the comparator pins
.param thr_nominal_mv=32.80
.param vdiff=0

* carries the threshold into the control block
vthr thr 0 {thr_nominal_mv}

* SUPPLY AND BIAS
* The receiver's own reference feeds the detector. Its other outputs are left
* open, since their blocks do not load ib_det.
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
xbias vdd 0 en ib_lna ib_s2d ib_quench ib bias_ok bias

* DETECTOR AS SOURCE
* The series source adds the trial difference. The trip point is read at the
* comparator pins, so detector mismatch is printed apart (det_offset_mv) and
* stays out of offset_mv.
rtp vdd tp 100
rtn vdd tn 100
xdet vdd 0 tp tn outp outn ib envdet
vdiff inp outp {vdiff}
vsame inn outn 0

* STROBE THROUGH A KIT DRIVER
vclk clk 0 pwl(0 0 0.6n 0 0.7n {vdd})
xdrv strobe clk vdd 0 sg13g2_buf_2

* COMPARATOR WITH ITS FLIP-FLOP LOAD
xcmp vdd 0 inp inn strobe out comparator
xff q qn 0 out vdd vdd 0 sg13g2_dfrbp_1

.control
set lo = -0.03
set hi = 0.06
set failed = 0
set tstep = 20p

* LOW BRACKET, HEADROOM AND DETECTOR OFFSET
* Headroom of the input pair is taken when the winning drain reaches vdd/2,
* where regeneration takes over; the tail switch and latch are left out.
alter vdiff dc = $lo
save v(thr) v(xcmp.op) v(xcmp.on) v(outp) v(outn) v(out) v(vdd) v(xcmp.xp) v(xcmp.tail)
save @n.xdet.xm8.nsg13_lv_nmos[ids]
save @n.xcmp.xm4.nsg13_lv_pmos[vds] @n.xcmp.xm4.nsg13_lv_pmos[vdss] @n.xcmp.xm4.nsg13_lv_pmos[vgt]
save @n.xcmp.xm6.nsg13_lv_pmos[vds] @n.xcmp.xm6.nsg13_lv_pmos[vdss] @n.xcmp.xm6.nsg13_lv_pmos[vgt]
tran $tstep 3n
let vo = -1
let split = -99
let td = -1
let off = 1
let half = 0.5*v(vdd)[0]
let dd = v(outp) - v(outn)
let gap = v(xcmp.on) - v(xcmp.op)
meas tran vo find v(out) at=2.9n
meas tran split find gap at=2.9n
meas tran off find dd at=0.5n
meas tran td when v(xcmp.xp)=half rise=1
if vo = -1 or split = -99 or td = -1 or off = 1
  set failed = 1
else
  if vo > half or split > -half
    echo "error: no zero at the low bracket"
    set failed = 1
  end
  let hm4 = @n.xcmp.xm4.nsg13_lv_pmos[vds] - @n.xcmp.xm4.nsg13_lv_pmos[vdss]
  let hm6 = @n.xcmp.xm6.nsg13_lv_pmos[vds] - @n.xcmp.xm6.nsg13_lv_pmos[vdss]
  let vgt4 = @n.xcmp.xm4.nsg13_lv_pmos[vgt]
  let vgt6 = @n.xcmp.xm6.nsg13_lv_pmos[vgt]
  let vdrop = v(vdd) - v(xcmp.tail)
  meas tran h4 find hm4 at=$&td
  meas tran h6 find hm6 at=$&td
  meas tran g4 find vgt4 at=$&td
  meas tran g6 find vgt6 at=$&td
  meas tran drop find vdrop at=$&td
  let hmin = 1000*min(h4, h6)
  let gmin = 1000*min(g4, g6)
  let dropmv = 1000*drop
  let detoff = 1000*off
  let cm = 1000*v(outn)[0]
  let ibua = 1e6*@n.xdet.xm8.nsg13_lv_nmos[ids][0]
  let thrv = v(thr)[0]
  set detoff = "$&detoff"
  set thr = "$&thrv"
  echo "comp_headroom_mv = $&hmin"
  echo "comp_overdrive_mv = $&gmin"
  echo "comp_tail_drop_mv = $&dropmv"
  echo "det_offset_mv = $&detoff"
  echo "det_cm_mv = $&cm"
  echo "det_ib_ua = $&ibua"
  if ibua < 10
    echo "error: the reference did not start"
    set failed = 1
  end
end
destroy all

* HIGH BRACKET
alter vdiff dc = $hi
save v(out) v(vdd) v(xcmp.op) v(xcmp.on)
tran $tstep 3n
let vo = -1
let split = -99
let half = 0.5*v(vdd)[0]
let gap = v(xcmp.on) - v(xcmp.op)
meas tran vo find v(out) at=2.9n
meas tran split find gap at=2.9n
if vo = -1 or split = -99 or vo < half or split < half
  echo "error: no one at the high bracket"
  set failed = 1
end
destroy all

* BISECTION OF THE TRIP POINT
* Ten steps resolve the 90 mV bracket to 0.09 mV, far below the offset sigma.
set k = 0
while $k < 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vdiff dc = $mid
  save v(out) v(vdd) v(xcmp.op) v(xcmp.on)
  tran $tstep 3n
  let vo = -1
  let split = -99
  let early = -99
  let half = 0.5*v(vdd)[0]
  let gap = v(xcmp.on) - v(xcmp.op)
  meas tran vo find v(out) at=2.9n
  meas tran split find gap at=2.9n
  meas tran early find gap at=2.0n
  if vo = -1 or split = -99 or early = -99
    set failed = 1
  end

* the hold latch must follow a decision made 0.9 ns before the read
  if split > 0
    set hi = $mid
    if early > half and vo < half
      echo "error: hold latch missed a one"
      set failed = 1
    end
  else
    set lo = $mid
    if early < -half and vo > half
      echo "error: hold latch missed a zero"
      set failed = 1
    end
  end
  let trialmv = 1000*$mid
  echo "trial_mv = $&trialmv"
  let next = $k + 1
  set k = "$&next"
  destroy all
end

if $failed = 0
  let trip = 1000*($lo + $hi)/2 + $detoff
  let offset = trip - $thr
  echo "trip_mv = $&trip"
  echo "offset_mv = $&offset"
end
.endc
.end
