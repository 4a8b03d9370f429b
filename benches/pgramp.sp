Power-good on a storage node rising from 0 V
.include ../blocks/harvester.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* Integrate with gear
* The trapezoidal rule rings between the rails at the fast pg edge at ff and 70 C,
* which counts as false edges.
.option method=gear

* Storage node from 0 V at the given slope, held at the top, then down at the fall rate
* The sweep has no battery level. The first run falls at 0.5 V/s for the falling
* threshold, as in the pg bench. The ramp runs stop at the end of the hold.
.param slope=50 top=1.3 fall=0.5
.param trise={top / slope} thold={trise + 1m}
vsrc src 0 pwl 0 0 {trise} {top} {thold} {top} {thold + (top - 0.6) / fall} 0.6
rsrc src vstore 10

* The whole core as drawn, untrimmed code 0101, with the tag load; the antenna side is held
* to ground by the network with no RF
rant rf 0 50
xdut rf vstore vout pg trim3 trim2 trim1 trim0 0 harvester
cstore vstore 0 100f
rt3 trim3 0 100
rt2 trim2 vstore 100
rt1 trim1 0 100
rt0 trim0 vstore 100
rtag vout 0 1k
ctag vout 0 1u

bhalf half 0 v=v(vstore)/2
.save v(vstore) v(pg) v(half) v(vout)

.control
let lost = 0
let vfall_v = -1
let vrise_50_v = -1
let vrise_500_v = -1
let pg_rises = 0
let pg_low_max_v = -1
let vout_low_max_v = -1

* Falling threshold at 0.5 V/s
alterparam slope = 50
alterparam top = 1.3
reset
tran 2m 1.43
let vfall = -1
meas tran vfall find v(vstore) when v(pg)=v(half) fall=last
let vfall_v = vfall
echo "falling threshold $&vfall V"
destroy all

* Ramp at 50 V/s, window from the slow fall
* The rising trip is the last rising edge, after which pg stays high. The count of rising
* edges shows a pulse before it, as pg gave at ss and 0 C while vref was still rising.
reset
tran 20u 27m
let vrise = -1
let rises = 0
let pg_low = -1
let vout_low = -1
if vfall_v > 0
  meas tran tlow when v(vstore)=vfall_v rise=1
  meas tran pg_low max v(pg) from=0 to=$&tlow
  meas tran vout_low max v(vout) from=0 to=$&tlow
  meas tran vrise find v(vstore) when v(pg)=v(half) rise=last td=$&tlow
  let up = (v(pg) gt v(half)) * (time gt tlow)
  let points = length(up)
  let rises = mean((up[1,points-1] - up[0,points-2]) gt 0.5) * (points - 1)
end
if pg_low < 0 | vout_low < 0
  let lost = 1
end
let vrise_50_v = vrise
let pg_rises = rises
let pg_low_max_v = pg_low
let vout_low_max_v = vout_low
echo "50 V/s: rising trip $&vrise V after $&rises rising edges, pg up to $&pg_low V and vout up to $&vout_low V below the falling threshold"
destroy all

* Ramp at 500 V/s, window from the slow fall
alterparam slope = 500
alterparam top = 1.5
reset
tran 2u 4m
let vrise = -1
let rises = 0
let pg_low = -1
let vout_low = -1
if vfall_v > 0
  meas tran tlow when v(vstore)=vfall_v rise=1
  meas tran pg_low max v(pg) from=0 to=$&tlow
  meas tran vout_low max v(vout) from=0 to=$&tlow
  meas tran vrise find v(vstore) when v(pg)=v(half) rise=last td=$&tlow
  let up = (v(pg) gt v(half)) * (time gt tlow)
  let points = length(up)
  let rises = mean((up[1,points-1] - up[0,points-2]) gt 0.5) * (points - 1)
end
let vrise_500_v = vrise
if rises > pg_rises
  let pg_rises = rises
end
echo "500 V/s: rising trip $&vrise V after $&rises rising edges, pg up to $&pg_low V and vout up to $&vout_low V below the falling threshold"
if pg_low > pg_low_max_v
  let pg_low_max_v = pg_low
end
if vout_low > vout_low_max_v
  let vout_low_max_v = vout_low
end
if pg_low < 0 | vout_low < 0
  let lost = 1
end
destroy all

* Report, or fail loudly on a lost edge
if vfall_v < 0 | vrise_50_v < 0 | vrise_500_v < 0 | lost > 0
  echo "pgramp error: a power-good edge or the falling threshold was not found"
else
  echo "vfall_v = $&vfall_v"
  echo "vrise_50_v = $&vrise_50_v"
  echo "vrise_500_v = $&vrise_500_v"
  echo "pg_low_max_v = $&pg_low_max_v"
  echo "pg_rises = $&pg_rises"
  echo "vout_low_max_v = $&vout_low_max_v"
end
.endc
.end
