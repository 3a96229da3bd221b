Rebeq oscillator core bank range by AC resonance
.include spice/rebeq.spice

* TANK
* The pair is held off (tail gate low) so that the tank resonates on its
* coils and capacitance alone, driven by a differential AC current.
vdd vdd 0 {vdd}
xcoilp vdd tp coil l=1n
xcoiln vdd tn coil l=1n
iacp 0 tp dc 0 ac 0.5m
iacn 0 tn dc 0 ac 0.5m 180
vtail vtail 0 0

* CODE
* high = 0 is code 0, every cell in; high = 1 is code 63.
.param high=0
vb0 b0 0 {high*vdd}
vb1 b1 0 {high*vdd}
vb2 b2 0 {high*vdd}
vt1 t1 0 {high*vdd}
vt2 t2 0 {high*vdd}
vt3 t3 0 {high*vdd}
vt4 t4 0 {high*vdd}
vt5 t5 0 {high*vdd}
vt6 t6 0 {high*vdd}
vt7 t7 0 {high*vdd}

xcore vdd 0 tp tn vtail vdd b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 osc_core

.control
set failed = 0
let peaks = vector(2)
let k = 0
while k < 2
  alterparam high = $&k
  reset
  ac lin 3501 3e9 6.5e9
  let mag = abs(v(tp) - v(tn))
  let f = real(frequency)
  let top = 0
  let n = 1
  while n < length(mag)
    if mag[n] > mag[top]
      let top = n
    end
    let n = n + 1
  end
  let last = length(mag) - 1
  let fpeak = f[top]
  echo "code $&k peak at $&fpeak Hz"
  if top = 0 | top = last
    echo "no resonance inside the sweep at code $&k"
    set failed = 1
  else
    let peaks[k] = f[top]
  end
  destroy all
  let k = k + 1
end
if $failed = 0
  let low_mhz = peaks[0]/1e6
  let high_mhz = peaks[1]/1e6
  let range_mhz = (peaks[1] - peaks[0])/1e6
  echo "low_mhz = $&low_mhz"
  echo "high_mhz = $&high_mhz"
  echo "range_mhz = $&range_mhz"
else
  echo "bank bench failed, no figures"
end
.endc
.end
