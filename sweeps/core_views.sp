Rebeq oscillator core resonance at code 32 in one extraction view
.include spice/rebeq.spice

* TANK
* The pair is held off, so the core resonates on its 1 nH coils and its own
* capacitance, driven by a differential AC current.
vdd vdd 0 {vdd}
xcoilp vdd tp coil l=1n
xcoiln vdd tn coil l=1n
iacp 0 tp dc 0 ac 0.5m
iacn 0 tn dc 0 ac 0.5m 180
vtail vtail 0 0

* CODE 32
* The decoder gives t1 to t4 high and every other line low.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0

xcore vdd 0 tp tn vtail vdd b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 osc_core

.control
ac lin 3501 3e9 6.5e9
let mag = abs(v(tp) - v(tn))
meas ac fpeak max_at mag
let resonance_mhz = fpeak/1e6
if fpeak < 3.01e9 | fpeak > 6.49e9
  echo "error: no resonance inside the sweep"
  quit 1
end
echo "resonance_mhz = $&resonance_mhz"
.endc
.end
