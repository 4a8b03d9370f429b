* Power-good monitor
.include wells.spice
.subckt monitor vstore vout pg trim3 trim2 trim1 trim0 vss

* Leaf blocks
xref vstore vref trim3 trim2 trim1 trim0 vss reference
xdiv vstore vdiv vss divider
xcmp vstore vdiv vref pg vss comparator
xsw vstore pg vout vss loadswitch

* Monitor wells, kept out of the LVS schematic
* Each isolated p-well sits in a deep n-well, on vstore but for the reference's. The areas are the
* drawn ones (make layout prints them), and each cancels Magic's linear well capacitance as
* rectifier_wells in wells.spice describes.
* The p-wells on nanoampere nodes use well_pw2dn, the kit's junction without its
* picoohm series resistance, which leaves the matrix singular there (wells.spice).
* Reference upper device, p-well and deep n-well both on vref
* A deep n-well on vstore coupled a rising store into vref through the p-well junction, about
* 5 pA at 50 V/s against the reference's 6 pA at ss and 0 C, and the rising trip lagged.
xrefwells vref vss reference_wells

* Divider, six p-wells in a shared deep n-well
xdivwells vstore vdiv xdiv.tap2 xdiv.tap3 xdiv.tap4 xdiv.tap5 vss divider_wells

* Comparator's ready device, p-well on ready in a deep n-well on vstore
xcmpwells xcmp.ready vstore vss comparator_wells

* Load switch n-well under the pass device
xswwells xsw.well vss loadswitch_wells
.ends monitor
