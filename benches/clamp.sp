Clamp at +10 dBm
.include ../blocks/harvester.spice
.include rfsource.spice
.param pav_dbm=10

* Drive the core from the antenna
xsrc ant rf 0 rfsource
xdut rf vstore vout pg trim3 trim2 trim1 trim0 0 harvester

* Replace the battery by 1 nF and 1 Mohm
* The storage node floats on the limiter here, so {vdd} is not used.
cstore vstore 0 1n
rstore vstore 0 1meg

* Tie the trim to the untrimmed code 0101
rtrim3 trim3 0 1k
rtrim2 trim2 vstore 1k
rtrim1 trim1 0 1k
rtrim0 trim0 vstore 1k

* Leave the tag input unloaded
cload vout 0 10p

* Start from 1.6 V with the pump nodes near their settled shares
.ic v(vstore)=1.6 v(xdut.xcore.n1)=0.42 v(xdut.xcore.n2)=0.82 v(xdut.xcore.n3)=1.21

* Save the pump nodes and each well diode with its capacitance current
.save v(vstore) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3)
.save @d.xdut.xrwells.xdn2.dj[id] @d.xdut.xrwells.xdn2.dj[capcur]
.save @d.xdut.xrwells.xpw3.dj[id] @d.xdut.xrwells.xpw3.dj[capcur]
.save @d.xdut.xrwells.xdn3.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] @d.xdut.xrwells.xdn3.dsky130_fd_pr__model__parasitic__diode_ps2dn[capcur]
.save @d.xdut.xrwells.xdn4.dj[id] @d.xdut.xrwells.xdn4.dj[capcur]

.tran 40p 0.8u 0 40p

.control
run

* Take the largest voltage across any pump device
let vd1 = abs(v(xdut.xcore.n1))
let vd2 = abs(v(xdut.xcore.n2)-v(xdut.xcore.n1))
let vd3 = abs(v(xdut.xcore.n3)-v(xdut.xcore.n2))
let vd4 = abs(v(vstore)-v(xdut.xcore.n3))
let vd12 = (vd1+vd2+abs(vd1-vd2))/2
let vd34 = (vd3+vd4+abs(vd3-vd4))/2
let vdev = (vd12+vd34+abs(vd12-vd34))/2

* Subtract the capacitance current, which [id] includes in a transient
let idn2 = @d.xdut.xrwells.xdn2.dj[id]-@d.xdut.xrwells.xdn2.dj[capcur]
let ipw3 = @d.xdut.xrwells.xpw3.dj[id]-@d.xdut.xrwells.xpw3.dj[capcur]
let idn3 = @d.xdut.xrwells.xdn3.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]-@d.xdut.xrwells.xdn3.dsky130_fd_pr__model__parasitic__diode_ps2dn[capcur]
let idn4 = @d.xdut.xrwells.xdn4.dj[id]-@d.xdut.xrwells.xdn4.dj[capcur]

* Take the largest reverse and forward junction currents in uA
* A reverse current of a few pA is the simulator's gmin across the junction, not the junction itself.
let iup = (idn2+ipw3+abs(idn2-ipw3))/2
let idown = (idn3+idn4+abs(idn3-idn4))/2
let ifwd = 1e6*(iup+idown+abs(iup-idown))/2
let ifwd = (ifwd+abs(ifwd))/2
let rpw = -(idn2+ipw3-abs(idn2-ipw3))/2
let rdn = -(idn3+idn4-abs(idn3-idn4))/2
let irev = 1e6*(rpw+rdn+abs(rpw-rdn))/2

* Measure over two successive windows and over both
* The storage node settles within 0.4 us at every corner, and then moves by under 0.1 mV a microsecond.
meas tran vstore_w1_v max v(vstore) from=0.4u to=0.6u
meas tran vstore_w2_v max v(vstore) from=0.6u to=0.8u
meas tran vstore_max_v max v(vstore) from=0.4u to=0.8u
meas tran vdev_w1_v max vdev from=0.4u to=0.6u
meas tran vdev_w2_v max vdev from=0.6u to=0.8u
meas tran vdev_max_v max vdev from=0.4u to=0.8u
meas tran iwell_rev_w1_ua max irev from=0.4u to=0.6u
meas tran iwell_rev_w2_ua max irev from=0.6u to=0.8u
meas tran iwell_rev_max_ua max irev from=0.4u to=0.8u
meas tran iwell_fwd_max_ua max ifwd from=0.4u to=0.8u

* Check the whole run for overshoot after the start
meas tran vstore_peak_v max v(vstore)
.endc
.end
