meeva idle current testbench
.include ../blocks/harvester.spice
.param vdd=1.0

* Harvester with no RF, pad held by the network's DC path
rant rf 0 50
xdut rf vstore vout pg trim3 trim2 trim1 trim0 0 harvester

* Battery behind 10 ohm
rbat vstore bat 10
vbat bat 0 {vdd}

* Untrimmed code 0101
rtrim3 trim3 0 1k
rtrim2 trim2 vstore 1k
rtrim1 trim1 0 1k
rtrim0 trim0 vstore 1k

* Tag input with no load
cload vout 0 10p

* Integrate with gear: the trapezoidal rule rings on the nanoampere nodes at ff and 70 C, and the run crawls
.option method=gear

.save i(vbat) v(pg) v(vout)
.tran 10u 6m 0 10u

* Average the drain over two successive windows
.meas tran ibat_na_w1 avg par('-1e9*i(vbat)') from=4m to=5m
.meas tran ibat_na avg par('-1e9*i(vbat)') from=5m to=6m
.meas tran pg_v avg v(pg) from=5m to=6m
.end
