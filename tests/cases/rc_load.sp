RC load behind a 50 ohm antenna at 915 MHz

* Antenna at 0 dBm available
vantenna source 0 sin(0 0.632456 915meg)
rantenna source vant 50

* Load of 50 - j50 ohm at 915 MHz
vport vant load 0
rload load 0 100
cload load 0 1.739398p

* Battery current settling from -50 uA to 25 uA with a 10 ns time constant
vsupply supply 0 2
rfeed supply node 20k
cnode node 0 1p
rcharge node battery 20k
vbattery battery 0 1

.control
set wr_singlescale
set wr_vecnames
tran 27.3224p 17.486339n 0 27.3224p uic
let iant = i(vport)
let ibat = i(vbattery)
wrdata rc_load.txt vant iant ibat
.endc
.end
