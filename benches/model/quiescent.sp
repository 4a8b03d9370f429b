Limiter and monitor current from a battery, for the model's table
.include ../../blocks/wells.spice
.param vdd=1.0

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref, as in the power-good benches.
.option gmin=1e-15

* Integrate with gear: the trapezoidal rule rings on the nanoampere nodes at ff and 70 C
.option method=gear

* Battery behind 10 ohm
vbat bat 0 {vdd}
rbat bat vstore 10

* Limiter through a 0 V probe, and monitor with the untrimmed code 0101 and no tag load
vlim vstore limin 0
xlim limin 0 limiter
* The leaf blocks with their wells as in the harvester wrapper (blocks/harvester.spice), so
* that the limiter's current is read apart; the drawn wiring adds only capacitance here.
xref vstore vref trim3 trim2 trim1 trim0 0 reference
xdiv vstore vdiv 0 divider
xcmp vstore vdiv vref pg 0 comparator
xsw vstore pg vout 0 loadswitch
xrefwells vref 0 reference_wells
xdivwells vstore vdiv xdiv.tap2 xdiv.tap3 xdiv.tap4 xdiv.tap5 0 divider_wells
xswwells xsw.well 0 loadswitch_wells
rt3 trim3 0 1k
rt2 trim2 vstore 1k
rt1 trim1 0 1k
rt0 trim0 vstore 1k
cload vout 0 10p

* Currents over two successive milliseconds, the last of 6
.save i(vbat) i(vlim) v(pg)
.tran 10u 6m 0 10u
.meas tran itotal_w1 avg par('-i(vbat)') from=4m to=5m
.meas tran itotal avg par('-i(vbat)') from=5m to=6m
.meas tran ilimiter avg i(vlim) from=5m to=6m
.meas tran pg_v avg v(pg) from=5m to=6m
.end
