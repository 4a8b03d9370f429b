Reference trim steps over the 16 codes in width order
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
* Unit cells of the lower device: the base, then segments 0 to 3 (reference's schematic)
compose units values 52 7 15 32 68
let untrimmed = 5

* Width of every code, and the codes from the narrowest width to the widest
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
  let code = code + 1
end
let narrow = order[0]
let wide = order[15]

* Runs 0 to 15 solve every code at the corner's temperature, runs 16 and 17 the
* narrowest and the widest width at 27 C
let vref_code = vector(16)
let vref_27 = vector(2)
let job = 0
while job < 18
  if job < 16
    let code = job
  else
    let code = narrow * (17 - job) + wide * (job - 16)
    option temp=27
  end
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
  let units_on = width[code]
  if job < 16
    let vref_code[code] = solved
    echo "code $&code vref $&solved V"
    echo "code $&code width $&units_on units"
  else
    let vref_27[job - 16] = solved
    echo "code $&code of $&units_on units at 27 C vref $&solved V"
  end
  destroy all
  let job = job + 1
end

* Steps in width order, referred to vstore as six times the vref step
let step = vector(15)
let index = 0
while index < 15
  let step[index] = vref_code[order[index]] - vref_code[order[index + 1]]
  let index = index + 1
end
let step_mv = 6000 * step
let vref_untrimmed_v = vref_code[untrimmed]
let trim_range_mv = 6000 * (vref_code[narrow] - vref_code[wide])
let vth_narrow_27c_v = 6 * vref_27[0]
let vth_wide_27c_v = 6 * vref_27[1]
let trim_range_27c_mv = 1000 * (vth_narrow_27c_v - vth_wide_27c_v)
echo "vref_untrimmed_v = $&vref_untrimmed_v"
echo "trim_range_mv = $&trim_range_mv"
echo "vth_narrow_27c_v = $&vth_narrow_27c_v"
echo "vth_wide_27c_v = $&vth_wide_27c_v"
echo "trim_range_27c_mv = $&trim_range_27c_mv"

* Report the largest step only when every wider code lowers vref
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
  echo "reference_trim error: vref does not fall at every step in width"
end
.endc
.end
