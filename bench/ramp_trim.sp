* ------------------------------------------------------------------
* ramp_trim.sp  code search and the measured ramps
* ------------------------------------------------------------------
* The code is found as the calibration loop would find it: the calibration comparator must trip 1023.5
* counts after the start comparator. The first pass estimates the slope from the ramp itself, so that a
* first code far off still gives a usable step, and needs only the ramp's first 14 us. The second pass
* measures the count at that code and gives the final code; a third run at the final code is made only where
* the code moved. VFLAG carries the deck's supply_run and VFREQ its ripple frequency into the control block.
* Every vector that the loop changes is made before the first run, so that it lives outside the runs' plots.
*
* Time steps
* Between the reset edges the ramp is smooth, and the runs take steps of up to 40 ns (3 mV of ramp). At tt and
* code 238 such a run differed from one with 10 ns steps by at most 3.5 uV along the ramp and by 0.34 ns
* (0.017 counts) in the start-to-calibration time, and took 57 s against 93 s. Steps of 100 ns are too long:
* in the model bench's ramp at code 240 the calibration comparator then tripped 9 mV below VREFH, 110 ns early,
* where 10, 20 and 40 ns agree within 1 ns. The ripple run of a supply test takes steps of at most a twentieth
* of the ripple period, but not below 10 ns (ten steps a period at 10 MHz). Its clean run is the last pass,
* with 40 ns steps: both ramps are sampled at the same counts, and the 3.5 uV by which 10 and 40 ns steps
* differ is under 0.1% of the supply error at 10 MHz.
VFLAG flag 0 {supply_run}
VFREQ freq 0 {fripple}

.control
save v(ramp_far) v(rst) v(starttrip) v(caltrip) v(flag) v(freq) v(vddl)
let period = 20n
let target = 1023.5 * period
let code = 240
let coarse = 40n
let step_final = coarse
let last = code
let pass = 1
let done = 0
while done = 0
  alterparam code = $&code
  alterparam ripple = 0
  reset
  if pass = 1
    tran 10n 14.5u 0 $&coarse
  else
    tran 10n 24.5u 0 $&coarse
  end
  let half = v(vddl)[0] / 2
  meas tran early find v(ramp_far) at=6u
  meas tran late find v(ramp_far) at=14u
  let slope = (late - early) / 8u
  let factor = 1.6 / target / slope
  let tripped = vecmax(v(caltrip)) > half
  if pass > 1
    if tripped
      meas tran tstart when v(starttrip)=$&half rise=1
      meas tran tcal when v(caltrip)=$&half rise=1
      let factor = (tcal - tstart) / target
    end
  end
  echo pass $&pass code $&code
  let last = code
  if pass < 3
    let share = (0.6 + 0.4 * code / 512) * factor
    let code = floor((share - 0.6) / 0.4 * 512 + 0.5)
    if code > 511
      let code = 511
    end
    if code < 0
      let code = 0
    end
  end
  if pass = 2
    if code = last
      let done = 1
    end
  end
  if pass = 3
    let done = 1
  end
  let pass = pass + 1
end

let c_cal_counts = 0
if tripped
  let c_cal_counts = (tcal - tstart) / period
end
print code
print c_cal_counts
set wr_singlescale
set wr_vecnames
let ramp = v(ramp_far)
let rst = v(rst)
wrdata clean.dat ramp rst

if v(flag)[0] > 0.5
  let step_final = 0.05 / v(freq)[0]
  if step_final > coarse
    let step_final = coarse
  end
  if step_final < 10n
    let step_final = 10n
  end
  alterparam ripple = 1
  reset
  tran 10n 24.5u 0 $&step_final
  let ramp = v(ramp_far)
  let rst = v(rst)
  wrdata ripple.dat ramp rst
end
.endc
