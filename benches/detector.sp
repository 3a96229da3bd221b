Envelope detector levels, step, timing and headroom, loaded by the comparator

.param amp=0.3 ton=10n ibias=50u held=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib {ibias}

* TANK DRIVE
venv env 0 pwl(0 0 1n 0 1.1n {amp} {ton+1n} {amp} {ton+1.1n} 0)
bcar car 0 v = v(env)/2*sin(2*pi*3.993e9*time)
etp tpsrc vdd car 0 1
etn tnsrc vdd car 0 -1
vitp tpsrc tpr 0 ac 0.5
vitn tnsrc tnr 0 ac -0.5
rtp tpr tp 100
rtn tnr tn 100

* DETECTOR WITH ITS LOAD
* The strobe rises 5 ns after the envelope step and falls before the read, so
* the decision is checked as held by the latch.
xdet vdd 0 tp tn outp outn ib envdet
vclk clk 0 pwl(0 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0)
xdrv strobe clk vdd 0 sg13g2_buf_2
xcmp vdd 0 outp outn strobe out comparator
xff q qn 0 out vdd vdd 0 sg13g2_dfrbp_1

* the hold latch starts opposite to the expected decision, so each must flip it
.ic v(xcmp.qb)={vdd*(1-held)}

.control
set failed = 0
set errors = 0
set hmin = 1000
set stepmin = 1000
set cmmin = 10
set cmmax = 0

* INPUT CAPACITANCE A SIDE
op
ac lin 1 3.993e9 3.993e9
let cin = 1e15*imag(i(vitp)/(v(tp)))/(2*pi*3.993e9)
let cin = abs(cin)
echo "det_cin_ff = $&cin"
destroy all

foreach ib 25 50 65 80
  let ibv = $ib*1e-6
  set ibv = "$&ibv"
  alterparam ibias = $ibv
  reset

* OPERATING POINT AND HEADROOM
  op
  let hd = vector(8)
  let hd[0] = @n.xdet.xm1.nsg13_lv_nmos[vds] - @n.xdet.xm1.nsg13_lv_nmos[vdss]
  let hd[1] = @n.xdet.xm2.nsg13_lv_nmos[vds] - @n.xdet.xm2.nsg13_lv_nmos[vdss]
  let hd[2] = @n.xdet.xm3.nsg13_lv_nmos[vds] - @n.xdet.xm3.nsg13_lv_nmos[vdss]
  let hd[3] = @n.xdet.xm4.nsg13_lv_nmos[vds] - @n.xdet.xm4.nsg13_lv_nmos[vdss]
  let hd[4] = @n.xdet.xm5.nsg13_lv_nmos[vds] - @n.xdet.xm5.nsg13_lv_nmos[vdss]
  let hd[5] = @n.xdet.xm6.nsg13_lv_nmos[vds] - @n.xdet.xm6.nsg13_lv_nmos[vdss]
  let hd[6] = @n.xdet.xm7.nsg13_lv_nmos[vds] - @n.xdet.xm7.nsg13_lv_nmos[vdss]
  let hd[7] = @n.xdet.xm8.nsg13_lv_nmos[vds] - @n.xdet.xm8.nsg13_lv_nmos[vdss]
  let h = vecmin(hd)
  let hmv = 1000*h
  let cm = v(outn)
  echo "det_headroom_ib{$ib}_mv = $&hmv"
  if $&hmv < $hmin
    set hmin = "$&hmv"
  end
  if $&cm < $cmmin
    set cmmin = "$&cm"
  end
  if $&cm > $cmmax
    set cmmax = "$&cm"
  end
  destroy all

* LEVELS AND DECISIONS
* tank amplitudes in mV peak differential: a zero, the threshold, a one
  foreach a 60 150 300
    let av = $a/1000
    alterparam amp = $&av
    alterparam held = 0
    if $a = 60
      alterparam held = 1
    end
    alterparam ibias = $ibv
    reset
    save v(outp) v(outn) v(out) v(vdd) v(xcmp.op) v(xcmp.on) v(env)
    tran 5p 13.5n
    let lvl = -1
    let vo = -1
    let pre = -1
    meas tran pre find v(out) at=5.5n
    let t90 = -1
    let dd = v(outp) - v(outn)
    meas tran lvl avg dd from=5n to=6n
    meas tran vo find v(out) at=13.4n
    let target = 0.9*lvl
    meas tran t90 when dd=target rise=1
    if lvl = -1 or vo = -1 or t90 = -1
      set failed = 1
    end
    let half = 0.5*v(vdd)[0]
    let start = 0
    if pre > half
      let start = 1
    end
    if $a = 60
      let start = 1 - start
    end
    if pre = -1 or start = 1
      echo "error: hold latch did not start opposite"
      set failed = 1
    end
    let lmv = 1000*lvl
    let rise = 1e9*(t90 - 1n)
    let one = 0
    if vo > half
      let one = 1
    end
    echo "det_level_ib{$ib}_a{$a}_mv = $&lmv"
    echo "det_rise_ib{$ib}_a{$a}_ns = $&rise"
    echo "decision_ib{$ib}_a{$a} = $&one"
    if $a = 60
      set zero = "$&lmv"
      if one = 1
        let count = $errors + 1
        set errors = "$&count"
      end
    end
    if $a = 150
      set thr = "$&lmv"
    end
    if $a = 300
      set onel = "$&lmv"
      set rise300 = "$&rise"
      if one = 0
        let count = $errors + 1
        set errors = "$&count"
      end
    end
    destroy all
  end
  let st = $onel - $zero
  echo "det_step_ib{$ib}_mv = $&st"
  if $&st < $stepmin
    set stepmin = "$&st"
  end
  if $ib = 50
    echo "det_one_mv = $onel"
    echo "det_zero_mv = $zero"
    echo "det_threshold_mv = $thr"
    echo "det_rise_ns = $rise300"
  end
end

* SATURATED ONE AND RECOVERY
alterparam amp = 1.0
alterparam ibias = 25e-6
reset
save v(outp) v(outn) v(vdd)
tran 10p 86n
let sat = -1
let rest = -1
let dd = v(outp) - v(outn)
meas tran sat avg dd from=9n to=11n
meas tran rest find dd at=85.9n
let trec = -1
meas tran trec when dd=1m fall=1 from=11.1n
if sat = -1 or rest = -1 or trec = -1
  set failed = 1
end
let satmv = 1000*sat
let restmv = 1000*rest
echo "det_saturated_mv = $&satmv"
echo "det_residual_mv = $&restmv"
let trecns = 1e9*trec - 11.1
echo "det_recover_ns = $&trecns"

if $failed = 0
  echo "det_headroom_mv = $hmin"
  echo "det_step_mv = $stepmin"
  let cmlo = 1000*$cmmin
  let cmhi = 1000*$cmmax
  echo "det_cm_min_mv = $&cmlo"
  echo "det_cm_max_mv = $&cmhi"
  echo "decision_errors = $errors"
end
.endc
.end
