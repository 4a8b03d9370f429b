Load switch turn-on, drop, inrush and off leakage
.include ../blocks/loadswitch.spice
.include ../blocks/wells.spice

* Battery behind 10 ohm
vbat bat 0 {vdd}
rbat bat vstore 10
cstore vstore 0 100f

* Power-good edge at 2 ms through the comparator's output resistance
* The comparator's pull-up, two 1 um pfets of L = 0.35 in series, has about 19 kohm at
* tt and 31 kohm at ss and 0 C. 27 kohm with 10 us edges stands in for it.
vpgsrc pgsrc 0 pulse 0 {vdd} 2m 10u 10u 1 2
rpg pgsrc pg 27k

* Switch with its n-well
xsw vstore pg vout 0 loadswitch
xwells xsw.well 0 loadswitch_wells

* Tag, 1 uF and about 1 mA
vmeter vout tag 0
rtag tag 0 {vdd*1k}
ctag tag 0 1u

.tran 10u 120m
.save v(vstore) v(vout) v(pg) v(xsw.gate) v(xsw.well) i(vmeter)

.control
run

* Turn-on from pg at half of vstore to vout at 90% of vstore
let halfway = 0.5 * v(vstore)
let target = 0.9 * v(vstore)
meas tran pg_rise when v(pg)=halfway rise=1
meas tran out_rise when v(vout)=target rise=1
let ton_ms = (out_rise - pg_rise) * 1e3

* Off leakage into the discharged tag, pg low
meas tran leak_w1 avg i(vmeter) from=0.5m to=1m
meas tran leak_w2 avg i(vmeter) from=1.5m to=2m
let leak_ua_w1 = leak_w1 * 1e6
let leak_ua = leak_w2 * 1e6

* Inrush, the peak switch current after pg rises
meas tran inrush max i(vmeter) from=pg_rise to=120m
let inrush_ma = inrush * 1e3

* Drop scaled to exactly 1 mA
* The tag resistor draws 0.93 to 0.97 mA, and the pass device is linear at this drop.
let drop = (v(vstore) - v(vout)) * 1e-3 / i(vmeter)
meas tran drop_w1 avg drop from=80m to=100m
meas tran drop_w2 avg drop from=100m to=120m
let drop_mv_w1 = drop_w1 * 1e3
let drop_mv = drop_w2 * 1e3

echo "ton_ms = $&ton_ms"
echo "leak_ua_w1 = $&leak_ua_w1"
echo "leak_ua = $&leak_ua"
echo "inrush_ma = $&inrush_ma"
echo "drop_mv_w1 = $&drop_mv_w1"
echo "drop_mv = $&drop_mv"
.endc
.end
