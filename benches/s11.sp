* Rebeq input match from 3.75 to 4.25 GHz

.include spice/rebeq.spice

* SUPPLY AND BIAS
* The receiver's own reference sets the LNA current and with it the match.
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
xbias vdd 0 en iblna ibs2d ibquench ibdet bias_ok bias

* PORT AND LNA
* A 1 V open-circuit source behind 50 ohm, so S11 = 2 v(rf_in) - 1.
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50
xls rf_in 0 coil l=10n
xld vdd lnaout coil l=2n
xlna vdd 0 en rf_in lnaout iblna lna

* LOAD CHAIN
* The bank sits at mid-scale, since the input match hardly depends on the tank
* tuning.
xs2d vdd 0 lnaout tp tn ibs2d en s2d
xlp vdd tp coil l=1n
xln vdd tn coil l=1n
xosc vdd 0 tp tn 0 en b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 osc_core
xdet vdd 0 tp tn detp detn ibdet envdet
xdec c0 c1 c2 c3 c4 c5 b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd 0 bank_decoder
vcode one 0 {vdd}
rc0 0 c0 1k
rc1 0 c1 1k
rc2 0 c2 1k
rc3 0 c3 1k
rc4 0 c4 1k
rc5 one c5 1k

.control
* 2 to 6 GHz in 10 MHz steps, judged from 3.75 to 4.25 GHz (points 175 to 225)
set wr_singlescale
set wr_vecnames
ac lin 401 2e9 6e9
let s11 = 2*v(rf_in) - 1
let s11_db = db(s11)
let band = s11_db[175,225]
let worst = vecmax(band)
let at_3750 = s11_db[175]
let at_4250 = s11_db[225]
wrdata s11_ac.dat s11_db
echo "s11_3750_db = $&at_3750"
echo "s11_4250_db = $&at_4250"
echo "s11_max_db = $&worst"
.endc

.end
