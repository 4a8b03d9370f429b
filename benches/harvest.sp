meeva harvest testbench
.include ../blocks/meeva.spice
.include rfsource.spice
.param pav_dbm=0 vdd=1.0

* Sizes, for the sensitivity attempts outside CI
.param lmatch=21.5n cmatch=0.015p tstop=1.2u

* Antenna and harvester
xsrc ant rf 0 rfsource lmatch={lmatch} cmatch={cmatch}
xdut rf vstore vout pg trim3 trim2 trim1 trim0 0 meeva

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

* Pump nodes at the settled values of a rectifier-alone run, tt, 0 dBm
.ic v(xdut.n1)={0.26*vdd} v(xdut.n2)={0.51*vdd} v(xdut.n3)={0.755*vdd}

.save v(ant) v(xsrc.src) i(vbat) v(xdut.n1) v(xdut.n2) v(xdut.n3)
.tran 20p {tstop} 0.5u 20p

* Pump node levels over the last 100 periods
.meas tran n1_v avg v(xdut.n1) from={tstop-109.3n} to={tstop}
.meas tran n2_v avg v(xdut.n2) from={tstop-109.3n} to={tstop}
.meas tran n3_v avg v(xdut.n3) from={tstop-109.3n} to={tstop}

.control
run
set numdgt=12
set wr_singlescale
set wr_vecnames
let vant = v(ant)
let iant = (v(xsrc.src) - v(ant))/50
let ibat = i(vbat)
wrdata harvest.txt vant iant ibat
.endc
.end
