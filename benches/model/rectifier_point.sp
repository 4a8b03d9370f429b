Rectifier alone at one input amplitude, for the model's table
.include ../../blocks/wells.spice
.param va=0.87 vdd=1.0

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

* Tighten reltol as the harvest bench does, for the nanoampere points
.option reltol=1e-4

* Pump nodes start at the levels of the zero-drift search
.param v1_ic={0.25*vdd} v2_ic={0.5*vdd} v3_ic={0.75*vdd}
.ic v(n1)={v1_ic} v(n2)={v2_ic} v(n3)={v3_ic}
.save v(rf) i(vs) i(vbat) v(vstore) v(n1) v(n2) v(n3)
.control
set pump1 = n1
set pump2 = n2
set pump3 = n3
.endc
.include ../pump_search.spice

* Run from the levels found: 8 periods of start-up, then 91 periods for three windows of 30
* (meeva.modelbench, POINT_WINDOW_PERIODS)
.control
tran 40p 108.196721n 8.74316940n 40p
set wr_singlescale
set wr_vecnames
let vrf = v(rf)
let irf = -i(vs)
let ibat = i(vbat)
wrdata point.txt vrf irf ibat
.endc
.end
