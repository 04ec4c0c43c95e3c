* ------------------------------------------------------------------
* ramp_trim.sp  code search and the measured ramps
* ------------------------------------------------------------------
* The code is held as the calibration loop holds it: the smallest code whose calibration count is at most
* the window's top, 2049 half counts, with the count taken from the trips' times. The first pass estimates
* the slope from the ramp itself, needs only the ramp's first 14 us, and gives the code that should be the
* smallest. The code below it is run first, to show it above the window's top, and then the code itself, so
* that the last run is at the held code; a ramp deck, whose measured runs follow at that code, does not run a
* code twice. A miss in either direction moves both by one. VFLAG carries the deck's supply_run, VFREQ its
* ripple frequency and VSTEP the measured ramps' step limit into the control block.
* Every vector that the loop changes is made before the first run, so that it lives outside the runs' plots.
*
* Measured ramps
* A ramp deck then runs the held code twice more, with the columns at 10, 50 and 90% of full scale and with all
* three at 50%, where their power-downs after capture coincide. Only these runs lower the columns' enables after
* capture (enables_held = 0), and each keeps RAMP and the line's far end. They take steps of at most 20 ns: with
* 10 ns the one-input deviation moved by 0.003, 0.004 and 0.04% at tt, slow and fast, and with 5 ns by 0.04% at
* most.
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
.param measure_step=20n enables_held=1
VFLAG flag 0 {supply_run}
VFREQ freq 0 {fripple}
VSTEP step 0 {measure_step}

.control
save v(ramp) v(ramp_far) v(rst) v(starttrip) v(caltrip) v(flag) v(freq) v(step) v(vddl)
let period = 20n
let top = 2049
let code = 240
let coarse = 40n
let step_final = coarse
let pass = 1
let done = 0
let count = 0
let count_below = 0
let proven_below = 0
let ran = code
let slope = 0
let half_counts_here = 0
let share = 0
let held_known = 0
let held_code = 0
let held_count = 0
let measured = 0
let limit = 0
while done = 0
  let ran = code
  alterparam code = $&code
  alterparam ripple = 0
  reset
  if pass = 1
    tran 10n 14.5u 0 $&coarse
  else
    tran 10n 24.5u 0 $&coarse
  end
  let half = v(vddl)[0] / 2
  echo pass $&pass code $&code

  * first pass, slope estimate
  * The count at code c scales as 1 / (0.6 + 0.4 c / 512), so the smallest code at the top follows.
  if pass = 1
    meas tran early find v(ramp_far) at=6u
    meas tran late find v(ramp_far) at=14u
    let slope = (late - early) / 8u
    let half_counts_here = 2 * 1.6 / slope / period
    let share = (0.6 + 0.4 * code / 512) * half_counts_here / top
    let code = ceil((share - 0.6) / 0.4 * 512) - 1
    if code > 511
      let code = 511
    end
    if code < 0
      let code = 0
      let proven_below = 1
    end
  else
    let count = 1e6
    if vecmax(v(caltrip)) > half
      meas tran tstart when v(starttrip)=$&half rise=1
      meas tran tcal when v(caltrip)=$&half rise=1
      let count = 2 * (tcal - tstart) / period
    end
    echo pass $&pass half counts $&count

    * one code a step
    if count > top
      let count_below = count
      let proven_below = 1
      if ran = 511
        let done = 1
      else
        let code = ran + 1
        if held_known
          if held_code = code
            if v(flag)[0] < 0.5
              let count = held_count
              let done = 1
            end
          end
        end
      end
    else
      let held_known = 1
      let held_code = ran
      let held_count = count
      if proven_below
        let done = 1
      else
        if ran = 0
          let count_below = -1
          let done = 1
        else
          let code = ran - 1
        end
      end
    end
  end

  let pass = pass + 1
  if done = 0
    if pass > 10
      echo no held code within nine ramps
      quit 1
    end
  end
end

print code
let half_counts = count
let half_counts_below = count_below
print half_counts
print half_counts_below
set wr_singlescale
set wr_vecnames

if v(flag)[0] > 0.5
  let ramp = v(ramp_far)
  let rst = v(rst)
  wrdata clean.dat ramp rst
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
else
  alterparam code = $&code
  alterparam enables_held = 0
  let limit = v(step)[0]
  while measured < 2
    if measured = 1
      alterparam vin0 = 1.40078
      alterparam vin2 = 1.40078
    end
    reset
    tran 10n 24.5u 0 $&limit
    let ramp = v(ramp)
    let far = v(ramp_far)
    let rst = v(rst)
    if measured = 0
      wrdata spread.dat ramp far rst
    else
      wrdata same.dat ramp far rst
    end
    let measured = measured + 1
  end
end
.endc
