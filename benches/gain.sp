* Rebeq front-end gain at 3.993 GHz, oscillator quenched off

.include spice/rebeq.spice

* SUPPLY AND BIAS
* The receiver's own reference feeds every block, so its corner spread
* reaches the gain.
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
xbias vdd 0 en iblna ibs2d ibquench ibdet bias_ok bias

* SOURCE AND LNA
* Vs is 1 V open circuit, so the matched input carries Vs/2.
vsrc src 0 dc 0 ac 0
rsrc src rf_in 50
xls rf_in 0 coil l=10n
vlna vdd vddlna 0
xld vddlna lnaout coil l=2n
xlna vddlna 0 en rf_in lnaout iblna lna
iload 0 lnaout dc 0 ac 0

* S2D AND TANK
vs2dvss s2dvss 0 0
xs2d vdd s2dvss lnaout tp tn ibs2d en s2d
xlp vdd tp coil l=1n
xln vdd tn coil l=1n
itank tn tp dc 0 ac 0

* The oscillator is held off by its tail gate at vss; its own vss return is
* metered to check that.
voscvss oscvss 0 0
xosc vdd oscvss tp tn 0 en b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 osc_core

* DETECTOR LOAD
xdet vdd 0 tp tn detp detn ibdet envdet

* BANK CODE
xdec c0 c1 c2 c3 c4 c5 b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd 0 bank_decoder
vc0 vc0 0 0
vc1 vc1 0 0
vc2 vc2 0 0
vc3 vc3 0 0
vc4 vc4 0 0
vc5 vc5 0 0
rc0 vc0 c0 1k
rc1 vc1 c1 1k
rc2 vc2 c2 1k
rc3 vc3 c3 1k
rc4 vc4 c4 1k
rc5 vc5 c5 1k

.control
setplot const
let vsup = 0
let code = 0
let best_code = -1
let best_phase = 1e9
let rest = 0
let bit = 0
let level = 0
let phase = 0
let headroom = 0
let tail_ua = 0
let failed = 0

op
let vsup = v(vdd)

* SEARCH
* The differential tank impedance is real at resonance, and its phase at
* 3.993 GHz rises with the code, so the best code has the smallest phase.
alter itank ac=1
while code < 64
  let rest = code
  let bit = rest - 2*floor(rest/2)
  let level = bit*vsup
  alter vc0 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*vsup
  alter vc1 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*vsup
  alter vc2 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*vsup
  alter vc3 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*vsup
  alter vc4 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*vsup
  alter vc5 dc = $&level
  ac lin 1 3.993e9 3.993e9
  let phase = 180/pi*ph(v(tp) - v(tn))
  echo "search_code = $&code"
  echo "search_phase_deg = $&phase"
  if abs(phase) < abs(best_phase)
    let best_phase = phase
    let best_code = code
  end
  let code = code + 1
end
echo "best_code = $&best_code"

* BEST CODE
let code = best_code
let rest = code
let bit = rest - 2*floor(rest/2)
let level = bit*vsup
alter vc0 dc = $&level
let rest = floor(rest/2)
let bit = rest - 2*floor(rest/2)
let level = bit*vsup
alter vc1 dc = $&level
let rest = floor(rest/2)
let bit = rest - 2*floor(rest/2)
let level = bit*vsup
alter vc2 dc = $&level
let rest = floor(rest/2)
let bit = rest - 2*floor(rest/2)
let level = bit*vsup
alter vc3 dc = $&level
let rest = floor(rest/2)
let bit = rest - 2*floor(rest/2)
let level = bit*vsup
alter vc4 dc = $&level
let rest = floor(rest/2)
let bit = rest - 2*floor(rest/2)
let level = bit*vsup
alter vc5 dc = $&level

* OPERATING POINT
op
let tail_ua = i(voscvss)*1e6
echo "tail_current_ua = $&tail_ua"
let lna_ma = i(vlna)*1e3
let s2d_ma = i(vs2dvss)*1e3
echo "lna_current_ma = $&lna_ma"
echo "s2d_current_ma = $&s2d_ma"

let headroom = 1
let headroom = min(headroom, @n.xlna.xm1.nsg13_lv_nmos[vds] - @n.xlna.xm1.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xlna.xm2.nsg13_lv_nmos[vds] - @n.xlna.xm2.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xlna.xm3.nsg13_lv_nmos[vds] - @n.xlna.xm3.nsg13_lv_nmos[vdss])
let lna_headroom_mv = headroom*1e3
echo "lna_headroom_mv = $&lna_headroom_mv"
let headroom = 1
let headroom = min(headroom, @n.xs2d.xm1.nsg13_lv_nmos[vds] - @n.xs2d.xm1.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xs2d.xm2.nsg13_lv_nmos[vds] - @n.xs2d.xm2.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xs2d.xm3.nsg13_lv_nmos[vds] - @n.xs2d.xm3.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xs2d.xm4.nsg13_lv_nmos[vds] - @n.xs2d.xm4.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xs2d.xm5.nsg13_lv_nmos[vds] - @n.xs2d.xm5.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xs2d.xm6.nsg13_lv_nmos[vds] - @n.xs2d.xm6.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xs2d.xm7.nsg13_lv_nmos[vds] - @n.xs2d.xm7.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xs2d.xm8.nsg13_lv_nmos[vds] - @n.xs2d.xm8.nsg13_lv_nmos[vdss])
let headroom = min(headroom, abs(@n.xs2d.xm9.nsg13_lv_pmos[vds]) - abs(@n.xs2d.xm9.nsg13_lv_pmos[vdss]))
let headroom = min(headroom, abs(@n.xs2d.xm10.nsg13_lv_pmos[vds]) - abs(@n.xs2d.xm10.nsg13_lv_pmos[vdss]))
let headroom = min(headroom, @n.xs2d.xm11.nsg13_lv_nmos[vds] - @n.xs2d.xm11.nsg13_lv_nmos[vdss])
let headroom = min(headroom, @n.xs2d.xm12.nsg13_lv_nmos[vds] - @n.xs2d.xm12.nsg13_lv_nmos[vdss])
let headroom = min(headroom, abs(@n.xs2d.xm13.nsg13_lv_pmos[vds]) - abs(@n.xs2d.xm13.nsg13_lv_pmos[vdss]))
let s2d_headroom_mv = headroom*1e3
echo "s2d_headroom_mv = $&s2d_headroom_mv"

* A running oscillator makes the small-signal gain meaningless.
if tail_ua > 13
  echo "ERROR: oscillator tail carries $&tail_ua uA, above 13 uA; no gain reported"
  let failed = 1
end

* TANK RESONANCE
ac lin 201 3.5e9 4.5e9
let tank_phase = ph(v(tp) - v(tn))
let fres = 0
meas ac fres when tank_phase=0
if fres > 0
  let tank_mhz = fres/1e6
  echo "tank_mhz = $&tank_mhz"
else
  echo "ERROR: no tank resonance between 3.5 and 4.5 GHz at the best code"
end

* LNA LOAD
alter itank ac=0
alter iload ac=1
ac lin 1 3.993e9 3.993e9
let lna_load = abs(v(lnaout))
echo "lna_load_ohm = $&lna_load"

* GAIN
alter iload ac=0
alter vsrc ac=1
ac lin 1 3.993e9 3.993e9
let gain = db(abs(v(tp) - v(tn))/0.5)
if failed = 0
  echo "gain_db = $&gain"
end

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
ac lin 201 2e9 6e9
let gain_db = db(abs(v(tp) - v(tn))/0.5)
wrdata gain_ac.dat gain_db
.endc

.end
