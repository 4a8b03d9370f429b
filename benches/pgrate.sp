Power-good rising threshold against the storage node's ramp rate
.include ../blocks/harvester.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* Integrate with gear
* The trapezoidal rule rings between the rails at the fast pg edge at ff and 70 C.
.option method=gear

* Storage node from 0 V to 1.6 V at the given rate in V/s, as in the pgramp bench
* 1.6 V lies above the highest trip that the pgramp bench has found (1.31 V at 500 V/s, ss and 0 C).
.param rate=50 top=1.6
vsrc src 0 pwl 0 0 {top / rate} {top} {top / rate + 1m} {top}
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
.save v(vstore) v(pg) v(half)

* 400 time points over the ramp
.tran {top / rate / 400} {top / rate + 1m}

.control
run
* Find the edges after vstore passes 0.7 V
* 0.7 V lies below every falling threshold that the pg and pgramp benches have found (0.80 V
* and above). The rising trip is the last rising edge, after which pg stays high; at ss and 0 C
* on fast ramps pg can first pulse high while vref is still rising, so the first edge and the
* count of rising edges are printed beside it.
let vrise = -1
let vfirst = -1
meas tran tlow when v(vstore)=0.7 rise=1
meas tran pg_low max v(pg) from=0 to=$&tlow
meas tran vrise find v(vstore) when v(pg)=v(half) rise=last td=$&tlow
meas tran vfirst find v(vstore) when v(pg)=v(half) rise=1 td=$&tlow
let up = (v(pg) gt v(half)) * (time gt tlow)
let points = length(up)
let rises = mean((up[1,points-1] - up[0,points-2]) gt 0.5) * (points - 1)
if vrise < 0 | vfirst < 0
  echo "pgrate error: no power-good edge after vstore passed 0.7 V"
else
  let vrise_v = vrise
  let vfirst_v = vfirst
  let rises_v = rises
  let pg_low_v = pg_low
  echo "vrise_v = $&vrise_v"
  echo "vfirst_v = $&vfirst_v"
  echo "rises_v = $&rises_v"
  echo "pg_low_v = $&pg_low_v"
end
.endc
.end
