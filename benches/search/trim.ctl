* REGENERATION TRIM BY KICKED GROWTH
* The deck drives its trim pins from the parameter trim, adds a carrier burst
* of peak kick centred 0.5 ns before its first clock edge at tedge, and sets
* tank_p, tank_n, strobe_node, clock_node and edge_time (its own tedge) before
* this file. Each trial starts from the enabled operating point with clk low,
* kicks the tank and reads the zero's growth from the conductance crossing to
* the strobe as the growth bench does. Growth rises with trim, nearly in
* proportion, so each next code is interpolated between the nearest codes
* already tried on either side of 3 Np, or extrapolated from one side, until
* two adjacent codes bracket it. The nearer of the two is kept.
setplot const
let trim_growth = vector(32)
let trim_growth = trim_growth*0 - 99
let trim_target = 3.0
let trim_slope = 0.45
let trim_lo = -1
let trim_hi = 32
let trim_code = 0
let trim_trials = 0
let trim_try = 8
let trim_done = 0
alterparam kick = 10u
alterparam tedge = 3n

while trim_trials < 8
  alterparam trim = $&trim_try
  reset
  save $tank_p $tank_n $strobe_node $clock_node
  tran 10p 14n 0 10p
  let vabs = abs(v($tank_p) - v($tank_n))
  let vhalf = 0.5*maximum(v($clock_node))
  meas tran trial_edge when v($clock_node)=$&vhalf rise=1
  let strobe_from = trial_edge + 1n
  meas tran trial_strobe when v($strobe_node)=$&vhalf rise=1 from=$&strobe_from
  let env_from = trial_strobe - 0.5n
  meas tran env_strobe max vabs from=$&env_from to=$&trial_strobe
  let moment = trial_edge + 1n
  let env_low = env_strobe
  while moment <= trial_strobe - 0.5n
    let window_from = moment - 0.3n
    meas tran env_window max vabs from=$&window_from to=$&moment
    if env_window < env_low
      let env_low = env_window
    end
    let moment = moment + 0.1n
  end
  if env_low > 0
    let trial_growth = ln(env_strobe/env_low)
  else
    echo "error: no envelope in the trim search at code $&trim_try"
    quit 1
  end
  set trial_value = "$&trial_growth"
  set trial_code = "$&trim_try"
  echo "trim_trial_{$trial_code}_np = $trial_value"
  destroy all
  setplot const
  let trim_growth[$trial_code] = $trial_value
  let trim_trials = trim_trials + 1

  * nearest codes tried on either side of the target
  let trim_lo = -1
  let trim_hi = 32
  let trim_below = -1
  let trim_above = 32
  let k = 0
  while k < 32
    if trim_growth[k] > -98
      if trim_growth[k] <= trim_target
        let trim_below = trim_lo
        let trim_lo = k
      end
      if trim_growth[k] > trim_target & trim_hi < 32 & trim_above = 32
        let trim_above = k
      end
      if trim_growth[k] > trim_target & trim_hi = 32
        let trim_hi = k
      end
    end
    let k = k + 1
  end

  * pinned at an end of the range, or bracketed
  if trim_lo = 31 | trim_hi = 0
    break
  end
  if trim_hi - trim_lo = 1
    break
  end

  * next code
  if trim_lo >= 0 & trim_hi <= 31
    let guess = trim_lo + (trim_target - trim_growth[trim_lo])*(trim_hi - trim_lo)/(trim_growth[trim_hi] - trim_growth[trim_lo])
    let trim_try = floor(guess + 0.5)
    if trim_try <= trim_lo
      let trim_try = trim_lo + 1
    end
    if trim_try >= trim_hi
      let trim_try = trim_hi - 1
    end
  else
    * one side only: the slope of its two nearest codes, or a typical one
    let slope = trim_slope
    if trim_lo >= 0 & trim_below >= 0
      let slope = (trim_growth[trim_lo] - trim_growth[trim_below])/(trim_lo - trim_below)
    end
    if trim_lo < 0 & trim_above <= 31
      let slope = (trim_growth[trim_above] - trim_growth[trim_hi])/(trim_above - trim_hi)
    end
    if slope < 0.05
      let slope = 0.05
    end
    if trim_lo >= 0
      let trim_try = trim_lo + floor((trim_target - trim_growth[trim_lo])/slope + 0.5)
      if trim_try <= trim_lo
        let trim_try = trim_lo + 1
      end
      if trim_try > 31
        let trim_try = 31
      end
    else
      let trim_try = trim_hi - floor((trim_growth[trim_hi] - trim_target)/slope + 0.5)
      if trim_try >= trim_hi
        let trim_try = trim_hi - 1
      end
      if trim_try < 0
        let trim_try = 0
      end
    end
  end
end

let trim_step_np = 0
if trim_hi = 0
  let trim_code = 0
else
  if trim_lo = 31
    let trim_code = 31
  else
    if trim_hi - trim_lo = 1
      let trim_code = trim_lo
      if trim_growth[trim_hi] - trim_target < trim_target - trim_growth[trim_lo]
        let trim_code = trim_hi
      end
      let trim_step_np = trim_growth[trim_hi] - trim_growth[trim_lo]
    else
      echo "error: the trim search found no bracket in $&trim_trials trials"
      quit 1
    end
  end
end
let trim_search_np = trim_growth[trim_code]
echo "trim_code = $&trim_code"
echo "trim_search_np = $&trim_search_np"
echo "trim_step_np = $&trim_step_np"
echo "trim_trials = $&trim_trials"
alterparam trim = $&trim_code
alterparam kick = 0
alterparam tedge = $edge_time

* The trials' save list would otherwise limit the deck's later analyses.
delete all
