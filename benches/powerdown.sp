* Rebeq power-down current, branch by branch, clk running and stopped

.include spice/rebeq.spice

.param clkon=1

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
* en held low; code at mid-scale; clk running or stopped at its input.
ven enin 0 0
ren enin en 1k
vclk clkin 0 pulse(0 {vdd*clkon} 0 0.2n 0.2n 24.8n 100n)
rclk clkin clk 100
vcode1 one 0 {vdd}
rcode0 0 c0 1k
rcode1 0 c1 1k
rcode2 0 c2 1k
rcode3 0 c3 1k
rcode4 0 c4 1k
rcode5 one c5 1k
rsrc rf_in 0 50

xdut vdd_bias vdd_lna vdd_s2d vdd_tank vdd_osc vdd_quench vdd_det vdd_comp vdd_logic 0
+ rf_in en clk c0 c1 c2 c3 c4 c5 data ready rebeq_split

.control
option reltol=1e-4
* totals kept in the const plot, since each run opens a plot of its own
let running = 0
let stopped = 0
foreach run 1 0
  alterparam clkon = $run
  reset
  tran 1n 1500n 0 1n
  meas tran i_bias avg i(vbias) from=500n to=1500n
  meas tran i_lna avg i(vlna) from=500n to=1500n
  meas tran i_s2d avg i(vs2d) from=500n to=1500n
  meas tran i_tank avg i(vtank) from=500n to=1500n
  meas tran i_osc avg i(vosc) from=500n to=1500n
  meas tran i_quench avg i(vquench) from=500n to=1500n
  meas tran i_det avg i(vdet) from=500n to=1500n
  meas tran i_comp avg i(vcomp) from=500n to=1500n
  meas tran i_logic avg i(vlogic) from=500n to=1500n
  let total = i_bias + i_lna + i_s2d + i_tank + i_osc + i_quench + i_det + i_comp + i_logic
  if $run = 1
    let running = total*1e6
    echo "clk running, branch currents in uA:"
  else
    let stopped = total*1e6
    echo "clk stopped, branch currents in uA:"
  end
  let ua = i_bias*1e6
  echo "  bias $&ua"
  let ua = i_lna*1e6
  echo "  lna $&ua"
  let ua = i_s2d*1e6
  echo "  s2d $&ua"
  let ua = i_tank*1e6
  echo "  tank coils $&ua"
  let ua = i_osc*1e6
  echo "  osc_core $&ua"
  let ua = i_quench*1e6
  echo "  quench $&ua"
  let ua = i_det*1e6
  echo "  envdet $&ua"
  let ua = i_comp*1e6
  echo "  comparator $&ua"
  let ua = i_logic*1e6
  echo "  kit cells $&ua"
end
echo "idd_running_ua = $&running"
echo "idd_stopped_ua = $&stopped"
let worst = running
if stopped > running
  let worst = stopped
end
echo "idd_ua = $&worst"
.endc
.end
