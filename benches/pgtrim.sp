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
.param vstart=0.45 vstop=1.45
vsrc src 0 pwl 0 {vstart} 2m {vstart} {2m + (vstop - vstart) / 0.5} {vstop}
rsrc src vstore 10

* Monitor with the core's wire loads and the tag load
* The rectifier and limiter are left out: with them one sweep runs for over
* 10 minutes, and through 10 ohm they do not move vstore.
xmon vstore vout pg trim3 trim2 trim1 trim0 0 monitor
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
let target = 0.9
let vrise = vector(16)
let vtemp = vector(2)
let best = 0
let lost = 0

* Wide window, any code at any corner and sample
let wide_low = 0.45
let wide_high = 1.45

* Runs 0 to 15 sweep the codes at 27 C, runs 16 and 17 the chosen code at 0 and 70 C
* A run starts 0.32 V below the last trip, under any falling trip of the next
* code, so that pg starts low, and stops 0.05 V above it (0.12 V for the
* temperature runs). A run that finds no edge, or follows a lost one, runs over the
* wide window.
let job = 0
while job < 18
  if job < 16
    let code = job
    let celsius = 27
  else
    let code = best
    let celsius = 70 * (job - 16)
  end
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  if job = 0
    let low = wide_low
    let high = wide_high
  else
    if job < 16
      let last = vrise[code - 1]
      let high = last + 0.05
    else
      let last = vrise[best]
      let high = last + 0.12
    end
    let low = last - 0.32
    if last < 0
      let low = wide_low
      let high = wide_high
    end
  end

  let found = -1
  let attempt = 0
  while attempt < 2
    alterparam vstart = $&low
    alterparam vstop = $&high
    reset
    option temp=$&celsius
    let tstop = 2m + (high - low) / 0.5
    tran 2m $&tstop
    let trip = -1
    meas tran trip find v(vstore) when v(pg)=v(half) rise=1
    let found = trip
    destroy all
    if found > 0
      let attempt = 2
    else
      echo "no edge for code $&code at $&celsius C between $&low and $&high V"
      let low = wide_low
      let high = wide_high
      let attempt = attempt + 1
    end
  end
  if found < 0
    let lost = lost + 1
  end
  echo "code $&code at $&celsius C rising trip $&found V"

  if job < 16
    let vrise[code] = found
  else
    let vtemp[job - 16] = found
  end

  * Pick the code nearest the target once every code is in
  if job = 15
    let index = 1
    while index < 16
      if abs(vrise[index] - target) < abs(vrise[best] - target)
        let best = index
      end
      let index = index + 1
    end
  end
  let job = job + 1
end

* Report, or fail loudly on a lost edge
if lost > 0
  echo "pgtrim error: $&lost runs found no power-good edge over 0.45 to 1.45 V"
else
  let step = abs(vrise[1,15] - vrise[0,14])
  let step_max_mv = vecmax(step) * 1000
  let error_mv = vecmax(abs(vtemp - target)) * 1000
  if abs(vrise[best] - target) * 1000 > error_mv
    let error_mv = abs(vrise[best] - target) * 1000
  end
  let trim_code = best
  let vrise_code0_v = vrise[0]
  let vrise_code15_v = vrise[15]
  echo "trim_code = $&trim_code"
  echo "error_mv = $&error_mv"
  echo "vrise_code0_v = $&vrise_code0_v"
  echo "vrise_code15_v = $&vrise_code15_v"
  echo "step_max_mv = $&step_max_mv"
end
.endc
.end
