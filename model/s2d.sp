Rebeq model characterisation: S2D transconductance into a shorted tank

.include setup.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
xbias vdd 0 en iblna ibs2d ibquench ibdet bias_ok bias

* S2D
* The input sits at vdd as the LNA drain does, and each output returns to
* vdd through a meter, so the tank is an AC short.
vin in 0 dc {vdd} ac 1
xs2d vdd 0 in tp tn ibs2d en s2d
vtp vdd tp 0
vtn vdd tn 0

.control
ac lin 1 3.993e9 3.993e9
let gm_ms = 1e3*abs(i(vtp) - i(vtn))/2
echo "s2d_gm_ms = $&gm_ms"
quit 0
.endc
.end
