Rectifier alone with no RF, for the model's table
.include ../../blocks/wells.spice
.param vdd=1.0

* rf held at 0 V DC through 1 ohm, with a 1 V AC source for the small-signal admittance
* A transient cannot reach the pump nodes' rest levels, which leakage sets over milliseconds;
* the operating point is that rest state, and the 915 MHz admittance is its small-signal limit.
vs src 0 dc 0 ac 1
rs src rf 1

* Rectifier with its wells, battery behind 10 ohm as in the harvest bench
xdut rf vstore 0 n1 n2 n3 rectifier
xwells n1 n2 n3 vstore 0 rectifier_wells
rbat vstore bat 10
vbat bat 0 {vdd}

.control
op
let ibat_rest = i(vbat)
print ibat_rest
ac lin 1 915meg 915meg
let y = -i(vs) / v(rf)
let g_rest = real(y)
let c_rest = imag(y) / (2 * pi * 915e6)
print g_rest c_rest
.endc
.end
