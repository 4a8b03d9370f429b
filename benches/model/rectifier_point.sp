Rectifier alone at one input amplitude, for the model's table
.include ../../blocks/wells.spice
.param va=0.87 vdd=1.0 tstop=0.5u

* Sine of amplitude va through 1 ohm into rf
* The 1 ohm source holds rf to a sine, so the first harmonic of the input current gives the
* rectifier's own admittance, with the pad and network left to the model.
vs src 0 sin(0 {va} 915meg)
rs src rf 1

* Rectifier with its wells, battery behind 10 ohm as in the harvest bench
xdut rf vstore 0 n1 n2 n3 rectifier
xwells n1 n2 n3 vstore 0 rectifier_wells
rbat vstore bat 10
vbat bat 0 {vdd}

* Pump nodes near their settled values at 0 dBm
.ic v(n1)={0.26*vdd} v(n2)={0.51*vdd} v(n3)={0.755*vdd}

* Three windows of 100 periods at the end, for the settling check and the last window's figures
.save v(rf) i(vs) i(vbat)
.tran 20p {tstop} {tstop-327.9n} 20p

.control
run
set numdgt=12
set wr_singlescale
set wr_vecnames
let vrf = v(rf)
let irf = -i(vs)
let ibat = i(vbat)
wrdata point.txt vrf irf ibat
.endc
.end
