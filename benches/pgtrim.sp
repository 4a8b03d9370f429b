Power-good trim at 27 C and drift over 0 to 70 C
.include ../blocks/monitor.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* Integrate with gear
* The trapezoidal rule rings between the rails at the fast pg edge at ff and 70 C,
* which counts as false edges.
.option method=gear

* Rising storage node ramp at 0.5 V/s from vstart to vstop
* The sweep has no battery level. The control block sets the window of every run.
* At ss and 0 C the reference's few pA lag a faster ramp (pg bench).
.param vstart=0.62 vstop=1.12
vsrc src 0 pwl 0 {vstart} 2m {vstart} {2m + (vstop - vstart) / 0.5} {vstop}
rsrc src vstore 10

* The monitor as drawn in the core, with the tag load; the source holds the storage node, so
* the rectifier and limiter, which would only load it with no RF, are left out
xdut vstore vout pg trim3 trim2 trim1 trim0 0 monitor
cstore vstore 0 100f
rtag vout 0 1k
ctag vout 0 1u

* Trim pins, each tied to vstore or ground through 100 ohm
.param b3=0 b2=1 b1=0 b0=1
rh3 trim3 vstore {100 + (1 - b3) * 1e12}
rl3 trim3 0 {100 + b3 * 1e12}
rh2 trim2 vstore {100 + (1 - b2) * 1e12}
rl2 trim2 0 {100 + b2 * 1e12}
rh1 trim1 vstore {100 + (1 - b1) * 1e12}
rl1 trim1 0 {100 + b1 * 1e12}
rh0 trim0 vstore {100 + (1 - b0) * 1e12}
rl0 trim0 0 {100 + b0 * 1e12}

bhalf half 0 v=v(vstore)/2
.save v(vstore) v(pg) v(half)

.control
* The error is the distance from 0.90 V. The trim aims 3 mV above it at 27 C, to centre
* the drift: the trimmed trip lies lower at 0 C than at 27 C in 86 of 90 samples (median
* 6.3, 5.4 and 3.3 mV lower at ss, tt and ff), and at 70 C it moves by a median of
* -7.8, -0.8 and +3.1 mV (this bench aimed at 0.90 V, 30 samples at each corner)
let target = 0.9
let trim_target = 0.903

* Unit cells of the lower device: the base, then segments 0 to 3 (reference's schematic)
compose units values 52 7 15 32 68
let untrimmed = 5

* Threshold change per e-fold of width at 27 C: six times n kT/q, n = 1.29
* (reference_trim: 242 mV from the narrowest to the widest code, a width ratio of 174 to 52)
let slope = 6 * 1.29 * 0.025865

* Width of every code, and each code's rank from the narrowest width to the widest
let width = vector(16)
let code = 0
while code < 16
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let width[code] = units[0] + bit0 * units[1] + bit1 * units[2] + bit2 * units[3] + bit3 * units[4]
  let code = code + 1
end
let order = vector(16)
let rank_of = vector(16)
let code = 0
while code < 16
  let rank = 0
  let other = 0
  while other < 16
    if width[other] < width[code] | (width[other] = width[code] & other < code)
      let rank = rank + 1
    end
    let other = other + 1
  end
  let order[rank] = code
  let rank_of[code] = rank
  let code = code + 1
end

* Rising trips found at 27 C, -1 where a code was not run
let vrise = 0 * vector(16) - 1
let vtemp = vector(2)
let lost = 0
let runs = 0
let search_runs = 0
let search_limit = 6

* The untrimmed code runs first over 0.62 to 1.12 V, around its 3 sigma range
* Then the search runs the code whose width the untrimmed trip predicts nearest the
* trim target, and walks in width order until two neighbouring widths bracket it,
* or the walk reaches the narrowest or widest code. A wider code trips lower. Each run
* starts 0.2 V below its predicted trip, under the falling trip, so that pg starts low,
* and stops 0.06 V above it. The runs at 0 and 70 C start 0.18 V below the trimmed trip
* and stop 0.06 V above it: the trip moves at most 16 mV from 27 C and the hysteresis is
* at most 127 mV in any sample (pg bench), so pg starts low. A run that finds no edge
* runs again over 0.45 to 1.45 V.
let code = untrimmed
let last = untrimmed
let phase = 0
let done = 0
while done = 0
  if phase = 0
    let celsius = 27
    let low = 0.62
    let high = 1.12
  end
  if phase = 1
    let celsius = 27
    let predicted = vrise[last] - slope * ln(width[code] / width[last])
    let low = predicted - 0.2
    let high = predicted + 0.06
  end
  if phase > 1
    let celsius = 70 * (phase - 2)
    let low = vrise[best] - 0.18
    let high = vrise[best] + 0.06
  end
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  let found = -1
  let attempt = 0
  while attempt < 2
    alterparam vstart = $&low
    alterparam vstop = $&high
    reset
    option temp=$&celsius
    let tstop = 2m + (high - low) / 0.5
    tran 2m $&tstop
    let runs = runs + 1
    let trip = -1
    meas tran trip find v(vstore) when v(pg)=v(half) rise=1
    let found = trip
    destroy all
    if found > 0
      let attempt = 2
    else
      echo "no edge for code $&code at $&celsius C between $&low and $&high V"
      let low = 0.45
      let high = 1.45
      let attempt = attempt + 1
    end
  end
  echo "code $&code at $&celsius C rising trip $&found V"
  if found < 0
    let lost = 1
    let done = 1
  end

  * Next step of the search
  if phase < 2 & lost = 0
    let vrise[code] = found
    let last = code
    let next = -1
    if phase = 0
      * Predict the code nearest the trim target from the untrimmed trip
      let next = code
      let index = 0
      while index < 16
        let guess = found - slope * ln(width[index] / width[code])
        let best_guess = found - slope * ln(width[next] / width[code])
        if abs(guess - trim_target) < abs(best_guess - trim_target)
          let next = index
        end
        let index = index + 1
      end
      if next = code
        let next = -1
      end
    end

    * Otherwise step to the neighbouring width towards the trim target
    if next < 0
      let rank = rank_of[code]
      if found > trim_target & rank < 15
        let next = order[rank + 1]
      end
      if found < trim_target & rank > 0
        let next = order[rank - 1]
      end
    end
    let bracketed = 0
    if next >= 0
      if vrise[next] >= 0
        let bracketed = 1
      end
    end
    let phase = 1
    if next < 0 | bracketed = 1
      * Search over: the nearest trip found is the trim
      let best = -1
      let index = 0
      while index < 16
        if vrise[index] >= 0
          if best < 0
            let best = index
          else
            if abs(vrise[index] - trim_target) < abs(vrise[best] - trim_target)
              let best = index
            end
          end
        end
        let index = index + 1
      end
      let code = best
      let phase = 2
    else
      let code = next
      let search_runs = search_runs + 1
      if search_runs > search_limit
        echo "pgtrim error: the search ran $&search_limit codes at 27 C without bracketing $&trim_target V"
        let lost = 1
        let done = 1
      end
    end
  else
    if phase > 1 & lost = 0
      let vtemp[phase - 2] = found
      let phase = phase + 1
      if phase > 3
        let done = 1
      end
    end
  end
end

* Report, or fail loudly on a lost edge or an unfinished search
if lost > 0
  echo "pgtrim error: a run found no power-good edge over 0.45 to 1.45 V, or the search did not finish"
else
  let error_mv = vecmax(abs(vtemp - target)) * 1000
  if abs(vrise[best] - target) * 1000 > error_mv
    let error_mv = abs(vrise[best] - target) * 1000
  end
  let trim_code = best
  let trim_runs = runs
  let vrise_untrimmed_v = vrise[untrimmed]
  let vrise_trimmed_v = vrise[best]
  echo "trim_code = $&trim_code"
  echo "error_mv = $&error_mv"
  echo "trim_runs = $&trim_runs"
  echo "vrise_untrimmed_v = $&vrise_untrimmed_v"
  echo "vrise_trimmed_v = $&vrise_trimmed_v"
end
.endc
.end
