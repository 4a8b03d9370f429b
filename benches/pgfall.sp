Power-good falling response on battery removal
.include ../blocks/harvester.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* Integrate with gear
* The trapezoidal rule rings between the rails at the fast pg edge at ff and 70 C.
.option method=gear

* Battery at vdd through 10 ohm and a bench switch
* The first run opens nothing and lowers the battery at 0.5 V/s for the falling
* threshold, as in the pg bench. The second holds the battery and opens the switch.
.param slow=1 topen=1m
vbat bat 0 pwl 0 {vdd} 2m {vdd} {2m + slow * (vdd - 0.6) / 0.5} {vdd - slow * (vdd - 0.6)}
vopen ctl 0 pwl 0 1 {topen} 1 {topen + 100n} 0
sbat bat vstore ctl 0 battery_switch
.model battery_switch sw vt=0.5 vh=0 ron=10 roff=1e12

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
let vfall_v = -1
let vpg_v = -1

* Falling threshold at 0.5 V/s, switch closed throughout
* The run is long enough to reach 0.6 V from the highest battery, 1.1 V.
alterparam slow = 1
alterparam topen = 10
reset
tran 2m 1.002
let vfall = -1
meas tran pgset find v(pg) at=1.99m
meas tran vset find v(vstore) at=1.99m
meas tran vfall find v(vstore) when v(pg)=v(half) fall=1
if pgset > 0.8 * vset
  let vfall_v = vfall
end
echo "pg $&pgset V before the ramp; falling threshold at 0.5 V/s $&vfall V"
destroy all

* Battery removed at 1 ms with the tag drawing 1 mA from its 1 uF
alterparam slow = 0
alterparam topen = 1m
reset
tran 2u 3m
let vpg = -1
meas tran pgset find v(pg) at=0.99m
meas tran vset find v(vstore) at=0.99m
meas tran vpg find v(vstore) when v(pg)=v(half) fall=1
meas tran vend find v(vstore) at=3m
meas tran va find v(vstore) at=1.01m
meas tran vb find v(vstore) at=1.03m
if pgset > 0.8 * vset
  let vpg_v = vpg
end
let rate_v_ms = (va - vb) / 0.02
echo "pg $&pgset V before the opening; vstore falls at $&rate_v_ms V/ms; pg falls at vstore $&vpg V; vstore $&vend V at 3 ms"
destroy all

* Report, or fail loudly on a lost edge
if vfall_v < 0 | vpg_v < 0
  echo "pgfall error: pg was not high before the event, or did not fall on the slow ramp or on the battery removal"
else
  let fall_lag_mv = 1000 * (vfall_v - vpg_v)
  echo "vfall_v = $&vfall_v"
  echo "vpg_fall_v = $&vpg_v"
  echo "fall_lag_mv = $&fall_lag_mv"
end
.endc
.end
