Comparator trip points and hysteresis at vdiv

* Drop gmin to 1e-15 S
* The comparator and its start-up hold run on picoamperes at ss and 0 C, where the
* default 1 pS on every junction would swamp the hold's wait node and vref's 10 Mohm.
.option gmin=1e-15

* Integrate with gear
* The trapezoidal rule rings at the fast pg edge at ff and 70 C.
.option method=gear

* Battery behind 10 ohm
vbat bat 0 {vdd}
rbat bat vstore 10

* Reference output, 0.15 V behind about 1/gm of nanoampere devices
vrefsrc refsrc 0 0.15
rref refsrc vref 10meg
cref vref 0 5f

* Divider output ramped twice up and down through the hysteresis at 0.05 V/s
* The 20 ms hold lets the start-up hold release first, which takes about 9 ms at ss and 0 C.
* At ss and 0 C the comparator's picoampere bias lags a faster ramp: 1, 0.25 and 0.1 V/s
* read 17.7, 13.3 and 12.1 mV, and 0.05 V/s reads within 0.3 mV of 0.02 V/s.
.param low=0.125 high=0.165 slope=0.05
.param hold=20m tramp={(high - low) / slope}
vdivsrc divsrc 0 pwl 0 {low} {hold} {low} {hold + tramp} {high} {hold + 2 * tramp} {low}
+ {hold + 3 * tramp} {high} {hold + 4 * tramp} {low}
rdiv divsrc vdiv 10meg
cdiv vdiv 0 5f

* Comparator
xcmp vstore vdiv vref pg 0 comparator

* Load switch's gate input and the pg wire
cpg pg 0 10f
xbt pg pg bias 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Edge threshold, half of vstore
bhalf half 0 v=v(vstore)/2

.tran 100u {hold + 4 * tramp} 0 200u
.save v(vstore) v(vdiv) v(vref) v(pg) v(half)

.control
run

* Trip points at vdiv, two cycles
meas tran rise1 find v(vdiv) when v(pg)=v(half) rise=1
meas tran fall1 find v(vdiv) when v(pg)=v(half) fall=1
meas tran rise2 find v(vdiv) when v(pg)=v(half) rise=2
meas tran fall2 find v(vdiv) when v(pg)=v(half) fall=2
let hyst_first_mv = (rise1 - fall1) * 1000
let hyst_vdiv_mv = (rise2 - fall2) * 1000
let rise_offset_mv = (rise2 - 0.15) * 1000

* Count pg edges over both cycles
let high = v(pg) gt v(half)
let count = length(high)
let steps = abs(high[1,count-1] - high[0,count-2])
let pg_edges = mean(steps) * (count - 1)

echo "hyst_first_mv = $&hyst_first_mv"
echo "hyst_vdiv_mv = $&hyst_vdiv_mv"
echo "rise_offset_mv = $&rise_offset_mv"
echo "pg_edges = $&pg_edges"
.endc
.end
