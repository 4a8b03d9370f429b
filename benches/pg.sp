Power-good threshold, hysteresis and edges
.include ../blocks/monitor.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* Integrate with gear
* The trapezoidal rule rings between the rails at the fast pg edge at ff and 70 C,
* which counts as false edges.
.option method=gear

* Storage node ramp at 0.5 V/s, 0.7 V to 1.15 V and back
* The sweep has no battery level; vdd only bounds the top of the ramp. At ss and 0 C
* the reference's few pA lag a ramp: 4.5 V/s read the rising trip 33 mV high, and
* 0.5 V/s reads it 4 mV above a ramp of 0.15 V/s.
.param top={max(1.15,vdd+0.05)} slope=0.5
.param tramp={(top - 0.7) / slope}
vsrc src 0 pwl 0 0.7 5m 0.7 {5m + tramp} {top} {10m + tramp} {top} {10m + 2 * tramp} 0.7
rsrc src vstore 10

* The monitor as drawn in the core (its flat extraction, with the wiring among its blocks),
* untrimmed code 0101; the source holds the storage node, so the rectifier and limiter, which
* would only load it with no RF, are left out
xdut vstore vout pg trim3 trim2 trim1 trim0 0 monitor
cstore vstore 0 100f
rt3 trim3 0 100
rt2 trim2 vstore 100
rt1 trim1 0 100
rt0 trim0 vstore 100

* Tag load
rtag vout 0 1k
ctag vout 0 1u

* pg threshold for edge detection, half of vstore
bhalf half 0 v=v(vstore)/2

.tran 2m {10m + 2 * tramp}
.save v(vstore) v(pg) v(half)

.control
run
meas tran rise_trip find v(vstore) when v(pg)=v(half) rise=1
meas tran fall_trip find v(vstore) when v(pg)=v(half) fall=last
let vrise_v = rise_trip
let hyst_mv = (rise_trip - fall_trip) * 1000

* Count pg edges over the whole sweep
let high = v(pg) gt v(half)
let count = length(high)
let steps = abs(high[1,count-1] - high[0,count-2])
let pg_edges = mean(steps) * (count - 1)

echo "vrise_v = $&vrise_v"
echo "hyst_mv = $&hyst_mv"
echo "pg_edges = $&pg_edges"
.endc
.end
