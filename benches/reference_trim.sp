Reference trim steps over the 16 codes
.include ../blocks/wells.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* Battery through 10 ohm
vbat bat 0 {vdd}
rbat bat vstore 10

* Reference with the comparator's gate load on vref
xref vstore vref trim3 trim2 trim1 trim0 0 reference
cgates vref 0 50f

* Upper device's wells at the drawn areas
xwells vref 0 reference_wells

* Trim ties, 100 ohm to vstore or vss
* The open side of each pin is 1e12 ohm, so that alter can move the tie.
rh3 trim3 vstore 1e12
rl3 trim3 0 100
rh2 trim2 vstore 1e12
rl2 trim2 0 100
rh1 trim1 vstore 1e12
rl1 trim1 0 100
rh0 trim0 vstore 1e12
rl0 trim0 0 100

.control
let vref_code = vector(16)
let untrimmed = 5
let code = 0

* Solve every code in turn
while code < 16
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let high3 = 100 + (1 - bit3) * 1e12
  let low3 = 100 + bit3 * 1e12
  let high2 = 100 + (1 - bit2) * 1e12
  let low2 = 100 + bit2 * 1e12
  let high1 = 100 + (1 - bit1) * 1e12
  let low1 = 100 + bit1 * 1e12
  let high0 = 100 + (1 - bit0) * 1e12
  let low0 = 100 + bit0 * 1e12
  alter rh3 = $&high3
  alter rl3 = $&low3
  alter rh2 = $&high2
  alter rl2 = $&low2
  alter rh1 = $&high1
  alter rl1 = $&low1
  alter rh0 = $&high0
  alter rl0 = $&low0
  op
  let solved = v(vref)
  let vref_code[code] = solved
  echo "code $&code vref $&solved V"
  destroy all
  let code = code + 1
end

* Steps referred to vstore, six times the vref step
let step = vref_code[0,14] - vref_code[1,15]
let step_mv = 6000 * step
let vref_untrimmed_v = vref_code[untrimmed]
let trim_range_mv = 6000 * (vref_code[0] - vref_code[15])
echo "vref_untrimmed_v = $&vref_untrimmed_v"
echo "trim_range_mv = $&trim_range_mv"

* Report the largest step only when every code lowers vref
if vecmin(step) > 0
  let trim_monotonic = 1
  let trim_step_max_mv = vecmax(step_mv)
  let trim_step_min_mv = vecmin(step_mv)
  echo "trim_monotonic = $&trim_monotonic"
  echo "trim_step_max_mv = $&trim_step_max_mv"
  echo "trim_step_min_mv = $&trim_step_min_mv"
else
  let trim_monotonic = 0
  echo "trim_monotonic = $&trim_monotonic"
  echo "reference_trim error: vref does not fall at every code step"
end
.endc
.end
