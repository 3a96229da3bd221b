* BANK CODE BY AC RESONANCE
* Frequency rises with code: bisect for the last code at or below f0, then
* keep whichever neighbour lies closer. The deck sets tank_p and tank_n to
* its tank nodes and drives its code pins from the parameter code. Results
* are kept in the const plot, since each analysis opens a plot of its own.
setplot const
let bank_lo = 0
let bank_hi = 63
let bank_steps = 0
let bank_flo = 0
let bank_fhi = 0
while bank_hi - bank_lo > 1
  let bank_mid = floor((bank_lo + bank_hi)/2)
  alterparam code = $&bank_mid
  reset
  ac lin 321 3.2G 4.8G
  let tank_ac = mag(v($tank_p) - v($tank_n))
  meas ac fres max_at tank_ac
  if fres <= 3.993e9
    let bank_lo = bank_mid
  else
    let bank_hi = bank_mid
  end
  let bank_steps = bank_steps + 1
  if bank_steps > 8
    break
  end
end

alterparam code = $&bank_lo
reset
ac lin 321 3.2G 4.8G
let tank_ac = mag(v($tank_p) - v($tank_n))
meas ac flo max_at tank_ac
let bank_flo = flo
alterparam code = $&bank_hi
reset
ac lin 321 3.2G 4.8G
let tank_ac = mag(v($tank_p) - v($tank_n))
meas ac fhi max_at tank_ac
let bank_fhi = fhi
setplot const

let bank_code = bank_lo
let bank_fres = bank_flo
if abs(bank_fhi - 3.993e9) < abs(bank_flo - 3.993e9)
  let bank_code = bank_hi
  let bank_fres = bank_fhi
end
let resonance_mhz = bank_fres/1e6
echo "bank_code = $&bank_code"
echo "resonance_mhz = $&resonance_mhz"
alterparam code = $&bank_code
