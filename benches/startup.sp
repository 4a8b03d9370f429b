Reference start-up and power-good hold at battery connection
.include ../blocks/harvester.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* The whole core as drawn on a battery at vdd, 1 us edge, every node from 0 V
vbat bat 0 pwl 0 0 10u 0 11u {vdd}
rbat bat vstore 10
* The antenna side is held to ground by the network with no RF
rant rf 0 50
xdut rf vstore vout pg trim3 trim2 trim1 trim0 0 harvester
cstore vstore 0 100f
rt3 trim3 0 100
rt2 trim2 vstore 100
rt1 trim1 0 100
rt0 trim0 vstore 100
rtag vout 0 1k
ctag vout 0 1u

* Second core on a 0.85 V battery
* 0.85 V lies inside the hysteresis band at every corner, above the falling
* trip (0.80 to 0.82 V) and below the rising trip (0.88 to 0.91 V), so a pg
* pulse during start-up would latch. pg must stay low.
vlow low 0 pwl 0 0 10u 0 11u 0.85
rlow low vlow 10
rantlow rflow 0 50
xlow rflow vlow voutlow pglow lt3 lt2 lt1 lt0 0 harvester
clstore vlow 0 100f
rl3 lt3 0 100
rl2 lt2 vlow 100
rl1 lt1 0 100
rl0 lt0 vlow 100
rtaglow voutlow 0 1k
ctaglow voutlow 0 1u

.tran 10u 15m uic
.save v(xdut.xcore.vref) v(pg) v(vstore) v(pglow) v(vlow)

.control
run

* Settling, last exit from the 1% band
meas tran vref_final find v(xdut.xcore.vref) at=15m
let excess = abs(v(xdut.xcore.vref) - vref_final) / vref_final - 0.01
meas tran settle_end when excess=0 cross=last
let settle_ms = (settle_end - 10u) * 1000

* Overshoot above the final value, battery edge included
meas tran vref_peak max v(xdut.xcore.vref) from=10u to=15m
let vref_overshoot_mv = (vref_peak - vref_final) * 1000

* Time with pg high on the 0.85 V battery
let pghigh = v(pglow) gt (v(vlow) / 2)
meas tran pghigh_s integ pghigh from=10u to=15m
let pg_high_ms = pghigh_s * 1000

echo "vref_v = $&vref_final"
echo "settle_ms = $&settle_ms"
echo "pg_high_ms = $&pg_high_ms"
echo "vref_overshoot_mv = $&vref_overshoot_mv"
.endc
.end
