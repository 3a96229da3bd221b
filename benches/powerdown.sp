* Rebeq power-down current, branch by branch, at bank codes 0 and 63 with clk running and stopped

.include spice/rebeq.spice

.param clkon=1 codeon=0

* SUPPLIES
* One ammeter a branch; the coils return to their own branch.
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
vlna vdd vdd_lna 0
vs2d vdd vdd_s2d 0
vtank vdd vdd_tank 0
vosc vdd vdd_osc 0
vquench vdd vdd_quench 0
vdet vdd vdd_det 0
vcomp vdd vdd_comp 0
vlogic vdd vdd_logic 0

* INPUTS
* en held low; every code and trim bit low (code 0, all bank gates low) or
* high (code 63, all high); clk running or stopped at its input.
ven enin 0 0
ren enin en 1k
vclk clkin 0 pulse(0 {vdd*clkon} 0 0.2n 0.2n 24.8n 100n)
rclk clkin clk 100
vcode codes 0 {vdd*codeon}
rcode0 codes c0 1k
rcode1 codes c1 1k
rcode2 codes c2 1k
rcode3 codes c3 1k
rcode4 codes c4 1k
rcode5 codes c5 1k
rtrim0 codes r0 1k
rtrim1 codes r1 1k
rtrim2 codes r2 1k
rtrim3 codes r3 1k
rtrim4 codes r4 1k
rsrc rf_in 0 50

xdut vdd_bias vdd_lna vdd_s2d vdd_tank vdd_osc vdd_quench vdd_det vdd_comp vdd_logic 0
+ rf_in en clk c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4 data ready rebeq_split

.control
option reltol=1e-4
set failed = 0
let worst = 0
let count = 0
let strobe_worst = 0

foreach code 0 63
  if $code = 63
    alterparam codeon = 1
  else
    alterparam codeon = 0
  end
  foreach run 1 0
    alterparam clkon = $run
    reset
    tran 1n 900n 0 1n

* BRANCH CURRENTS
    let i_bias = -1
    let i_lna = -1
    let i_s2d = -1
    let i_tank = -1
    let i_osc = -1
    let i_quench = -1
    let i_det = -1
    let i_comp = -1
    let i_logic = -1
    let level = -1
    let strobe_high = -1
    meas tran i_bias avg i(vbias) from=400n to=900n
    meas tran i_lna avg i(vlna) from=400n to=900n
    meas tran i_s2d avg i(vs2d) from=400n to=900n
    meas tran i_tank avg i(vtank) from=400n to=900n
    meas tran i_osc avg i(vosc) from=400n to=900n
    meas tran i_quench avg i(vquench) from=400n to=900n
    meas tran i_det avg i(vdet) from=400n to=900n
    meas tran i_comp avg i(vcomp) from=400n to=900n
    meas tran i_logic avg i(vlogic) from=400n to=900n
    meas tran level find v(c5) at=600n
    meas tran strobe_high max v(xdut.xchain.strobe) from=400n to=900n

* A measure that found nothing keeps the -1 set above.
    let missed = 0
    if i_bias = -1 or i_lna = -1 or i_s2d = -1 or i_tank = -1 or i_osc = -1
      let missed = 1
    end
    if i_quench = -1 or i_det = -1 or i_comp = -1 or i_logic = -1 or level = -1 or strobe_high = -1
      let missed = 1
    end
    if missed = 1
      echo "error: a current measure failed at code $code, clk $run"
      set failed = 1
    end

* the code inputs must sit at the intended rail
    let want = $code/63*v(vdd)[0]
    if abs(level - want) > 0.1
      echo "error: code inputs not at code $code"
      set failed = 1
    end

    set tag = "code{$code}_clk{$run}"
    let ua = i_bias*1e6
    echo "pd_bias_{$tag}_ua = $&ua"
    let ua = i_lna*1e6
    echo "pd_lna_{$tag}_ua = $&ua"
    let ua = i_s2d*1e6
    echo "pd_s2d_{$tag}_ua = $&ua"
    let ua = i_tank*1e6
    echo "pd_tank_coils_{$tag}_ua = $&ua"
    let ua = i_osc*1e6
    echo "pd_osc_core_{$tag}_ua = $&ua"
    let ua = i_quench*1e6
    echo "pd_quench_{$tag}_ua = $&ua"
    let ua = i_det*1e6
    echo "pd_envdet_{$tag}_ua = $&ua"
    let ua = i_comp*1e6
    echo "pd_comparator_{$tag}_ua = $&ua"
    let ua = i_logic*1e6
    echo "pd_kit_cells_{$tag}_ua = $&ua"

    let total = 1e6*(i_bias + i_lna + i_s2d + i_tank + i_osc + i_quench + i_det + i_comp + i_logic)
    echo "idd_{$tag}_ua = $&total"
    let count = count + 1
    if total > worst
      let worst = total
    end
    if strobe_high > strobe_worst
      let strobe_worst = strobe_high
    end
  end
end

if $failed = 0 and count = 4
  echo "idd_ua = $&worst"
  let strobe_mv = strobe_worst*1e3
  echo "strobe_powerdown_mv = $&strobe_mv"
end
.endc
.end
