Rectifier alone at the matched amplitude
.include ../blocks/rectifier.spice
.include ../blocks/wells.spice
.param vdd=1.0 va=0.87

* Sine of amplitude va through 1 ohm into rf
vs src 0 sin(0 {va} 915meg)
rs src rf 1

* Rectifier with its wells, battery behind 10 ohm
xdut rf vstore 0 n1 n2 n3 rectifier
xwells n1 n2 n3 vstore 0 rectifier_wells
rbat vstore bat 10
vbat bat 0 {vdd}
.ic v(n1)={0.26*vdd} v(n2)={0.51*vdd} v(n3)={0.755*vdd}

.save v(rf) v(bat) i(vs) i(vbat)
.tran 20p 0.6u 0.3u 20p

.control
run

* Input and output power over two windows of 100 periods
let pin = -v(rf) * i(vs)
let ibat = i(vbat)
meas tran pin_w1 avg pin from=381.4n to=490.7n
meas tran pin_w2 avg pin from=490.7n to=600n
meas tran ibat_w1 avg ibat from=381.4n to=490.7n
meas tran ibat_w2 avg ibat from=490.7n to=600n
meas tran vbat avg v(bat) from=490.7n to=600n
let eff_pct_w1 = 100 * vbat * ibat_w1 / pin_w1
let eff_pct = 100 * vbat * ibat_w2 / pin_w2
let icharge_ua = ibat_w2 * 1e6
print eff_pct_w1 eff_pct icharge_ua
.endc
.end
