Power-good hold after battery connection, for the model's table
.include ../../blocks/harvester.spice
.param vhold=1.1

* Drop gmin to 1e-15 S, as in the power-good benches
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* The whole core as drawn on a battery stepped to vhold with a 1 us edge, every node from 0 V
* vhold sits above the rising trip at every corner and trim code in the table's range, so pg
* rises once the reference has settled; its delay after the edge is the start-up hold.
vbat bat 0 pwl 0 0 10u 0 11u {vhold}
rbat bat vstore 10
* Whole core as drawn, antenna side held to ground by the network with no RF
rant rf 0 50
xdut rf vstore vout pg trim3 trim2 trim1 trim0 0 harvester
cstore vstore 0 100f
rt3 trim3 0 100
rt2 trim2 vstore 100
rt1 trim1 0 100
rt0 trim0 vstore 100
rtag vout 0 1k
ctag vout 0 1u

.tran 10u 20m uic
.save v(pg) v(vstore)

* Time at which pg first crosses half the battery, from the middle of the edge
.meas tran pg_rise when v(pg)='vhold/2' rise=1
.end
