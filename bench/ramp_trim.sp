* ------------------------------------------------------------------
* ramp_trim.sp  code search and the measured ramps
* ------------------------------------------------------------------
* The code is found as the calibration loop would find it: the calibration comparator must trip 1023.5
* counts after the start comparator. The first pass estimates the slope from the ramp itself, so that a
* first code far off still gives a usable step, and needs only the ramp's first 14 us. VFLAG carries the deck's
* supply_run into the control block.
VFLAG flag 0 {supply_run}

.control
save v(ramp_far) v(rst) v(starttrip) v(caltrip) v(flag) v(vddl)
let period = 20n
let target = 1023.5 * period
let code = 240
let pass = 1
while pass <= 3
  alterparam code = $&code
  alterparam ripple = 0
  reset
  if pass = 1
    tran 10n 14.5u
  else
    tran 10n 24.5u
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
  alterparam ripple = 1
  reset
  tran 10n 24.5u
  let ramp = v(ramp_far)
  let rst = v(rst)
  wrdata ripple.dat ramp rst
end
.endc
