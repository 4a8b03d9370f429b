* meeva harvester for simulation: the drawn core and the well junctions that Magic does not extract
* Benches instantiate this wrapper. The core (meeva.spice) is the top's LVS schematic and holds
* only the six blocks; each isolated p-well and deep n-well below is a kit junction at its drawn
* area (make layout prints them), reached by the core's inner nets as the schematic names them.
.include meeva.spice
.include wells.spice
.subckt harvester rf vstore vout pg trim3 trim2 trim1 trim0 vss
xcore rf vstore vout pg trim3 trim2 trim1 trim0 vss meeva

* Rectifier: devices 2 and 4 in their own deep n-wells, device 3's p-well on a shared one
xrwells xcore.n1 xcore.n2 xcore.n3 vstore vss rectifier_wells

* Reference upper device, p-well and deep n-well both on vref
* A deep n-well on vstore coupled a rising store into vref through the p-well junction, about
* 5 pA at 50 V/s against the reference's 6 pA at ss and 0 C, and the rising trip lagged.
xrefwells xcore.vref vss reference_wells

* Divider, six p-wells in a shared deep n-well
xdivwells vstore xcore.vdiv xcore.xdiv.tap2 xcore.xdiv.tap3 xcore.xdiv.tap4 xcore.xdiv.tap5 vss divider_wells

* Load switch n-well under the pass device
xswwells xcore.xsw.well vss loadswitch_wells
.ends harvester
