Power-good trim at 27 C and drift over 0 to 70 C
.include ../blocks/monitor.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* Rising storage node ramp at 4.5 V/s
* The first code sweeps 0.65 V to 1.3 V. Later runs start 250 mV below the last
* trip, under the falling trip, so that pg starts low, and stop 50 mV above it.
* The sweep has no battery level; vdd only bounds the top of the first ramp.
.param vstart=0.65 vstop={max(1.3,vdd+0.2)}
vsrc src 0 pwl 0 {vstart} 5m {vstart} {5m + (vstop - vstart) / 4.5} {vstop}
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

.param tstop={5m + (vstop - vstart) / 4.5}
.tran 200u {tstop}
.save v(vstore) v(pg) v(half)

.control
let target = 0.9
let vrise = vector(16)

* Sweep every code at 27 C
let code = 0
while code < 16
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  if code > 0
    let low = vrise[code - 1] - 0.25
    let high = vrise[code - 1] + 0.05
    alterparam vstart = $&low
    alterparam vstop = $&high
  end
  reset
  option temp=27
  run
  meas tran trip find v(vstore) when v(pg)=v(half) rise=1
  let vrise[code] = trip
  echo "code $&code rising trip $&trip V"
  destroy all
  let code = code + 1
end

* Pick the code nearest the target
let best = 0
let code = 1
while code < 16
  if abs(vrise[code] - target) < abs(vrise[best] - target)
    let best = code
  end
  let code = code + 1
end

* Largest step between adjacent codes
let step = abs(vrise[1,15] - vrise[0,14])
let step_max_mv = vecmax(step) * 1000

* Trimmed part at 0 C and 70 C
let bit3 = floor(best / 8)
let bit2 = floor(best / 4) - 2 * bit3
let bit1 = floor(best / 2) - 4 * bit3 - 2 * bit2
let bit0 = best - 8 * bit3 - 4 * bit2 - 2 * bit1
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
let low = vrise[best] - 0.25
let high = vrise[best] + 0.07
alterparam vstart = $&low
alterparam vstop = $&high
let error = abs(vrise[best] - target)
foreach celsius 0 70
  reset
  option temp=$celsius
  run
  meas tran trip find v(vstore) when v(pg)=v(half) rise=1
  echo "code $&best at $celsius C rising trip $&trip V"
  let error = max(error, abs(trip - target))
  destroy all
end
let error_mv = error * 1000
let vrise_code0_v = vrise[0]
let vrise_code15_v = vrise[15]

echo "trim_code = $&best"
echo "error_mv = $&error_mv"
echo "vrise_code0_v = $&vrise_code0_v"
echo "vrise_code15_v = $&vrise_code15_v"
echo "step_max_mv = $&step_max_mv"
.endc
.end
