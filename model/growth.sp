Rebeq model characterisation: pre-bias damping, growth of a kicked zero and limiting

.include setup.spice

.param code=32 trim=5 kick=0 f0=3.993e9 tedge=5n tkick=-3n tsig=0.3n apk=0

* SUPPLY, ENABLE AND CLOCK
* As in the growth bench, so that the kicked growth here and the bench's
* strobe_growth rows come from the same circuit.
vsup vsup 0 {vdd}
rsup vsup vdd 0.25
ven enin 0 {vdd}
ren enin en 1k
vclk clkin 0 pulse(0 {vdd} {tedge} 0.2n 0.2n 24.8n 100n)
rclk clkin clk 100
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt0 r0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1 r1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 r2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 r3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 r4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}

* KICK
* The kick comes 3 ns before the edge, not 0.5 ns as in the growth bench, so
* that the envelope shows the pre-bias damping before the edge as well as its
* fall after it. Growth from the crossing is linear and does not depend on
* the kick's time. The kick is ten times larger to make up for the longer
* decay, and stays well below any limiting.
* The trim search adds its own kick, 0.5 ns before its clock edge, with apk
* at zero.
bkick emf 0 v={apk*sin(6.2831853*f0*time)*exp(-(time-tedge-tkick)**2/(2*tsig**2))
+ + kick*sin(6.2831853*f0*time)*exp(-(time-tedge+0.5n)**2/(2*tsig**2))}
vac emf2 emf dc 0 ac 1
rsrc emf2 rf_in 50

xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4
+ data en bias_ok rebeq_chain

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* REGENERATION TRIM
* The pre-bias scales with the trim, so the trim comes first.
set tank_p = xdut.tp
set tank_n = xdut.tn
set strobe_node = xdut.strobe
set clock_node = clk
set edge_time = 5n
.include benches/search/trim.ctl

* TANK AT THE PRE-BIAS
* clk is low at the operating point, so the tail idles at its pre-bias.
* The ratio of LNA drain to tank voltage is the tank admittance over the
* S2D transconductance, whose damping G/2C the fit reads without knowing gm.
* The reset applies the trim that the search left.
reset
ac lin 161 3.6G 4.4G
let lna_r = real(v(xdut.lna_out))
let lna_i = imag(v(xdut.lna_out))
let tank_r = real(v(xdut.tp) - v(xdut.tn))
let tank_i = imag(v(xdut.tp) - v(xdut.tn))
wrdata prebias.dat lna_r lna_i tank_r tank_i

* STATIONARY TANK NOISE AT THE PRE-BIAS
* The differential tank noise over the band, as a check of the noise the
* model's zero starts from.
noise v(xdut.tp, xdut.tn) vac lin 161 3.2G 4.8G
setplot noise1
let spectrum = onoise_spectrum
let prebias_tank_noise_mv = 1e3*sqrt(mean(spectrum*spectrum)*1.6e9)
echo "prebias_tank_noise_mv = $&prebias_tank_noise_mv"
destroy all

* NOISE AT THE PRE-BIAS
* Referred to the source EMF, with the idling pair's own noise included.
noise v(xdut.tp, xdut.tn) vac lin 1 3.993e9 3.993e9
let prebias_noise = inoise_spectrum
echo "prebias_inoise = $&prebias_noise"
destroy all

* SMALL KICK, LINEAR TO THE STROBE
alterparam apk = 100u
reset
save v(xdut.tp) v(xdut.tn) v(xdut.strobe) v(clk)
tran 5p 15n 0 5p
let vtank = v(xdut.tp) - v(xdut.tn)
wrdata kick.dat vtank v(xdut.strobe) v(clk)
destroy all

* WEAK ONES, FOR THE COMPRESSION AT THE TRIP
* Pulses placed as the benches place a one, 3 ns after the clock's rise, at a
* linear 10 uV and at three EMFs whose envelopes reach the comparator's trip
* near the strobe. The pair compresses well below its final swing, so their
* ratio to the linear one at the strobe sets the model's limiting.
alterparam tkick = 3n
alterparam tsig = 0.966n
foreach level 10u 250u 500u 1m
  alterparam apk = $level
  reset
  save v(xdut.tp) v(xdut.tn) v(xdut.strobe) v(clk)
  tran 5p 15n 0 5p
  let vtank = v(xdut.tp) - v(xdut.tn)
  wrdata weak_{$level}.dat vtank v(xdut.strobe) v(clk)
  destroy all
end

* A ONE, FOR THE LIMITED SWING
* Gear integration keeps the large swing from stopping on a small timestep.
option method=gear
alterparam apk = 10m
alterparam tedge = 3n
alterparam tkick = 0
alterparam tsig = 0.966n
reset
save v(xdut.tp) v(xdut.tn) v(xdut.strobe) v(clk)
tran 10p 15n 0 10p
let vtank = v(xdut.tp) - v(xdut.tn)
wrdata one.dat vtank v(xdut.strobe) v(clk)
quit 0
.endc
.end
