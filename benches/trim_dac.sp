* Rebeq regeneration trim DAC: tail current on the plateau at every code

.include spice/rebeq.spice

.param code=32 trim=0

* SUPPLY, ENABLE AND CLOCK
* clk is held high, so the ramp sits on its plateau at the operating point.
* The tank supply carries the tail's current and a fixed share of the S2D's.
vsup vsup 0 {vdd}
rsup vsup vdd 0.25
vtank vdd vdd_tank 0
ven enin 0 {vdd}
ren enin en 1k
vclk clkin 0 {vdd}
rclk clkin clk 100
rsrc rf_in 0 50

* CODE AND TRIM PINS
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
vt0 r0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1 r1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 r2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 r3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 r4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}

xdut vdd vdd vdd vdd_tank vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4
+ data en bias_ok rebeq_chain

.control
option reltol=1e-4

* PLATEAU AT EVERY CODE
* Each step is read in units of the mean step. The headroom is the least
* Vsd - Vdsat of the DAC's base and most significant source, at code 31.
setplot const
let tank_ua = vector(32)
let code_now = 0
while code_now < 32
  alterparam trim = $&code_now
  reset
  op
  set tank_now = "$&i(vtank)"
  if code_now = 31
    let base = abs(@n.xdut.xquench.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xquench.xmp1.nsg13_lv_pmos[vdss])
    let msb = abs(@n.xdut.xquench.xmpu4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xquench.xmpu4.nsg13_lv_pmos[vdss])
    set headroom_now = "$&base"
    if msb < base
      set headroom_now = "$&msb"
    end
    let vtail_top = v(xdut.vtail)
    set vtail_now = "$&vtail_top"
  end
  destroy all
  setplot const
  let tank_ua[code_now] = 1e6*$tank_now
  let code_now = code_now + 1
end

let mean_step = (tank_ua[31] - tank_ua[0])/31
let step_low = tank_ua[1] - tank_ua[0]
let step_high = step_low
let code_now = 1
while code_now < 31
  let step = tank_ua[code_now + 1] - tank_ua[code_now]
  if step < step_low
    let step_low = step
  end
  if step > step_high
    let step_high = step
  end
  let code_now = code_now + 1
end
let trim_dnl_min_lsb = step_low/mean_step - 1
let trim_dnl_max_lsb = step_high/mean_step - 1
let trim_tank_base_ma = tank_ua[0]/1e3
let trim_tank_nominal_ma = tank_ua[5]/1e3
let trim_tank_top_ma = tank_ua[31]/1e3
let trim_range = (tank_ua[31] - tank_ua[0])/(tank_ua[5] - tank_ua[0])
let dac_headroom_mv = 1e3*$headroom_now
let vtail_top_mv = 1e3*$vtail_now
echo "trim_tank_base_ma = $&trim_tank_base_ma"
echo "trim_tank_nominal_ma = $&trim_tank_nominal_ma"
echo "trim_tank_top_ma = $&trim_tank_top_ma"
echo "trim_dnl_min_lsb = $&trim_dnl_min_lsb"
echo "trim_dnl_max_lsb = $&trim_dnl_max_lsb"
echo "vtail_top_mv = $&vtail_top_mv"
echo "dac_headroom_mv = $&dac_headroom_mv"
.endc
.end
