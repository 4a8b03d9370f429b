Reference leakage margin
.include ../blocks/monitor.spice

* Storage node held at the nominal rising trip, 0.9 V
vsrc src 0 0.9
rsrc src vstore 10
* The monitor as drawn in the core; the source holds the storage node, so the rectifier and
* limiter, which would only load it with no RF, are left out
xdut vstore vout pg trim3 trim2 trim1 trim0 0 monitor
cstore vstore 0 100f
rt3 trim3 0 100
rt2 trim2 vstore 100
rt1 trim1 0 100
rt0 trim0 vstore 100
rtag vout 0 1k
ctag vout 0 1u

* Test leakage drawn from vref
ileak xdut.xcore.vref 0 dc 0

.control
* Operating point with the kit's junctions alone
* gmin drops to 1e-15 S because the default 1 pS on each junction at vref is
* itself a leak of the size being measured.
option gmin=1e-15
op
let vref_v = v(xdut.xcore.vref)
set vref_v = "$&vref_v"
echo "vref_v = $vref_v"

* Leak that lowers vref by 10/6 mV, which moves the rising trip by 10 mV
* The divider is six equal devices and the comparator's gates draw no current,
* so the trip is six times vref. The linear estimate from tf sets the sweep range.
tf v(xdut.xcore.vref) ileak
let rref = abs(transfer_function)
let istop = 2 * (0.01 / 6) / rref
let istep = istop / 400
dc ileak 0 $&istop $&istep
let drop = $vref_v - v(xdut.xcore.vref) - 0.01 / 6
meas dc ileak_10mv when drop=0 cross=1
let ileak_10mv_pa = ileak_10mv * 1e12
set ileak_10mv_pa = "$&ileak_10mv_pa"
echo "ileak_10mv_pa = $ileak_10mv_pa"

* Shift of the rising trip under the default gmin of 1 pS
option gmin=1e-12
op
let gmin_shift_mv = 6000 * ($vref_v - v(xdut.xcore.vref))
echo "gmin_shift_mv = $&gmin_shift_mv"

* Junction leakage at vref at 70 C, kit junctions only
* Drawn from vref: the unit drains, and the off segments' unit sources and switch
* drains, which vref feeds through the units, and the upper device's deep n-well to
* the substrate. Injected from vstore: the upper drain into its p-well. The device
* table goes to the log, where meeva.post sums the reference's junctions by model,
* because the extracted netlist renumbers the devices.
option gmin=1e-15
option temp=70
op
let dnwell_pa = @d.xdut.xrefwells.xdn.dj[id] * 1e12
echo "dnwell_pa = $&dnwell_pa"
echo "refleak junctions begin"
show m : ibd ibs
echo "refleak junctions end"
.endc
.end
