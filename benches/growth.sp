* Rebeq growth of a zero from the conductance crossing to the strobe

.include spice/rebeq.spice

.param code=32 f0=3.993e9 tedge=3n tkick=-0.5n tsig=0.3n apk=10u

* SUPPLY, ENABLE AND CLOCK
* The receiver starts from its enabled operating point with clk low, so the
* ramp sits at its pre-bias when the one clock edge comes.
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

* KICK
* A short carrier burst, far smaller than a one, ends before the tank turns
* regenerative. Its envelope then falls to the crossing and grows to the strobe,
* all of it linear.
bkick emf 0 v={apk*sin(6.2831853*f0*time)*exp(-(time-tedge-tkick)**2/(2*tsig**2))}
vac emf2 emf dc 0 ac 1
rsrc emf2 rf_in 50

xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_in en clk c0 c1 c2 c3 c4 c5 data rebeq_chain

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* BANK CODE BY AC RESONANCE
let lo = 0
let hi = 63
let steps = 0
while hi - lo > 1
  let mid = floor((lo + hi)/2)
  alterparam code = $&mid
  reset
  ac lin 161 3.2G 4.8G
  let tank_ac = mag(v(xdut.tp) - v(xdut.tn))
  meas ac fres max_at tank_ac
  if fres <= 3.993e9
    let lo = mid
  else
    let hi = mid
  end
  let steps = steps + 1
  if steps > 8
    break
  end
end
setplot const
echo "bank_code = $&lo"

* KICKED CLOCK EDGE
alterparam code = $&lo
reset
tran 5p 17n 0 5p
let vtank = v(xdut.tp) - v(xdut.tn)
wrdata growth.dat vtank v(xdut.strobe) v(clk)
.endc
.end
