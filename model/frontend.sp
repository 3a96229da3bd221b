Rebeq model characterisation: LNA, tank and whole front end, oscillator quenched off

.include setup.spice

* COILS
* The characteriser sets them to the chain's own values.
.param ls=10n ld=4n ltank=1n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
xbias vdd 0 en iblna ibs2d ibquench ibdet bias_ok bias

* SOURCE AND LNA
* Vs is 1 V open circuit, so the matched input carries Vs/2.
vsrc src 0 dc 0 ac 0
rsrc src rf_in 50
xls rf_in 0 coil l={ls}
xld vdd lnaout coil l={ld}
xlna vdd 0 en rf_in lnaout iblna lna

* S2D, TANK AND OSCILLATOR HELD OFF
xs2d vdd 0 lnaout tp tn ibs2d en s2d
xlp vdd tp coil l={ltank}
xln vdd tn coil l={ltank}
itank tn tp dc 0 ac 0
voscvss oscvss 0 0
xosc vdd oscvss tp tn 0 en b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 osc_core
xdet vdd 0 tp tn detp detn ibdet envdet

* BANK CODE
xdec c0 c1 c2 c3 c4 c5 b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd 0 bank_decoder
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

.control
set wr_singlescale
set wr_vecnames
setplot const
let lo = 0
let hi = 63
let steps = 0
let phase_lo = 0
let phase_hi = 0
let phase = 0
let mid = 0
let best = 0
let low = 0
let high = 0
let pick = 0
let code = 0
let level = 0
let vsup = 0
op
let vsup = v(vdd)

* BANK CODE BY AC PHASE
* The tank phase at the carrier rises with the code. Bisect for the sign
* change, then keep the neighbour with the smaller phase. Every result is
* kept in the const plot, since each analysis opens a plot of its own.
alter itank ac=1
let code = 0
foreach bit 0 1 2 3 4 5
  let level = vsup*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
  alter vc{$bit} dc = $&level
end
ac lin 1 3.993e9 3.993e9
let phase_lo = 180/pi*ph(v(tp) - v(tn))
let code = 63
foreach bit 0 1 2 3 4 5
  let level = vsup*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
  alter vc{$bit} dc = $&level
end
ac lin 1 3.993e9 3.993e9
let phase_hi = 180/pi*ph(v(tp) - v(tn))
setplot const
if phase_lo > 0 or phase_hi < 0
  echo "error: the bank does not bracket the carrier"
  quit 1
end
while hi - lo > 1
  let mid = floor((lo + hi)/2)
  let code = mid
  foreach bit 0 1 2 3 4 5
    let level = vsup*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vc{$bit} dc = $&level
  end
  ac lin 1 3.993e9 3.993e9
  let phase = 180/pi*ph(v(tp) - v(tn))
  if phase < 0
    let lo = mid
    let phase_lo = phase
  else
    let hi = mid
    let phase_hi = phase
  end
  let steps = steps + 1
  if steps > 8
    break
  end
end
let best = hi
if abs(phase_lo) < abs(phase_hi)
  let best = lo
end
echo "best_code = $&best"

* TANK IMPEDANCE AT THREE CODES
* The best code and codes eight either side give the resonance and the bank's slope.
let low = max(best - 8, 0)
let high = min(best + 8, 63)
echo "low_code = $&low"
echo "high_code = $&high"
foreach which low high best
  setplot const
  let code = $which
  foreach bit 0 1 2 3 4 5
    let level = vsup*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vc{$bit} dc = $&level
  end
  ac lin 81 3.6e9 4.4e9
  let zr = real(v(tp) - v(tn))
  let zi = imag(v(tp) - v(tn))
  wrdata tank_{$which}.dat zr zi
end

* OPERATING POINT AT THE BEST CODE
op
let tail_ua = i(voscvss)*1e6
echo "tail_current_ua = $&tail_ua"

* GAINS
alter itank ac=0
alter vsrc ac=1
ac lin 1 3.993e9 3.993e9
let lna = abs(v(lnaout))/0.5
let whole = abs(v(tp) - v(tn))/0.5
echo "lna_gain = $&lna"
echo "transistor_gain = $&whole"

* NOISE AT THE CARRIER
noise v(lnaout) vsrc lin 1 3.993e9 3.993e9
let lna_onoise = onoise_spectrum
echo "lna_onoise = $&lna_onoise"
noise v(tp,tn) vsrc lin 1 3.993e9 3.993e9
let tank_onoise = onoise_spectrum
echo "tank_onoise = $&tank_onoise"
quit 0
.endc
.end
