meeva harvest testbench
.include ../blocks/harvester.spice
.include rfsource.spice
.param pav_dbm=0 vdd=1.0

* Sizes, for the sensitivity attempts outside CI
.param lmatch=21.5n cmatch=0.015p

* Antenna and harvester
xsrc ant rf 0 rfsource lmatch={lmatch} cmatch={cmatch}
xdut rf vstore vout pg trim3 trim2 trim1 trim0 0 harvester

* Battery behind 10 ohm
rbat vstore bat 10
vbat bat 0 {vdd}

* Untrimmed code 0101
rtrim3 trim3 0 1k
rtrim2 trim2 vstore 1k
rtrim1 trim1 0 1k
rtrim0 trim0 vstore 1k

* Tag load on the switched output
cload vout 0 10p

* Pump nodes start at the levels of the zero-drift search
.param v1_ic={0.25*vdd} v2_ic={0.5*vdd} v3_ic={0.75*vdd}
.ic v(xdut.xcore.n1)={v1_ic} v(xdut.xcore.n2)={v2_ic} v(xdut.xcore.n3)={v3_ic}
.save v(ant) v(xsrc.src) i(vbat) v(vstore) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3)

* Tighten reltol for the low-power runs
* At the default 1e-3 the integration error alone drifted the pump nodes by up to 2 kV/s at -15 dBm,
* which is 25 nA on their 11.6 pF, against a true drift near zero.
.option reltol=1e-4

* Search for the pump levels
* Below conduction the pump nodes settle over tens of microseconds, which no transient can wait for.
.control
set pump1 = xdut.xcore.n1
set pump2 = xdut.xcore.n2
set pump3 = xdut.xcore.n3
.endc
.include pump_search.spice

* Run from the levels found: 8 periods of start-up, then 301 periods for three windows of 100
* At reltol 1e-4 the 40 ps step reads the efficiency at tt 0.05 pp below a 20 ps step.
.control
tran 40p 337.704918n 8.74316940n 40p
set wr_singlescale
set wr_vecnames
let vant = v(ant)
let iant = (v(xsrc.src) - v(ant))/50
let ibat = i(vbat)
wrdata harvest.txt vant iant ibat
.endc
.end
