* Power-good monitor
.include wells.spice
.subckt monitor vstore vout pg trim3 trim2 trim1 trim0 vss

* Leaf blocks
xref vstore vref trim3 trim2 trim1 trim0 vss reference
xdiv vstore vdiv vss divider
xcmp vstore vdiv vref pg vss comparator
xsw vstore pg vout vss loadswitch

* Monitor wells, kept out of the LVS schematic
* Each isolated p-well sits in a deep n-well, on vstore but for the reference's. Areas are the drawn estimates:
* a p-well with its tap ring about 1.5 um beyond the device, the deep n-well 1 um beyond that.
* The p-wells on nanoampere nodes use well_pw2dn, the kit's junction without its
* picoohm series resistance, which leaves the matrix singular there (wells.spice).
* Reference upper device, 125 um in 10 fingers, p-well and deep n-well both on vref
* A deep n-well on vstore coupled a rising store into vref through the p-well junction, about
* 5 pA at 50 V/s against the reference's 6 pA at ss and 0 C, and the rising trip lagged.
* Tied to vref, only the deep n-well's junction to the substrate loads vref.
xdnref vss vref well_ps2dn area=290 perim=68

* Divider, six devices of 26 um in two fingers, one p-well each in a shared deep n-well
xpwdiv6 xdiv.tap5 vstore well_pw2dn area=208 perim=58
xpwdiv5 xdiv.tap4 vstore well_pw2dn area=208 perim=58
xpwdiv4 xdiv.tap3 vstore well_pw2dn area=208 perim=58
xpwdiv3 xdiv.tap2 vstore well_pw2dn area=208 perim=58
xpwdiv2 vdiv vstore well_pw2dn area=208 perim=58
xpwdiv1 vss vstore sky130_fd_pr__model__parasitic__diode_pw2dn area=208 perim=58
xdndiv vss vstore sky130_fd_pr__model__parasitic__diode_ps2dn area=1600 perim=200

* Comparator's ready device, 100 um in 10 fingers, p-well on ready
xpwrdy xcmp.ready vstore well_pw2dn area=170 perim=52
xdnrdy vss vstore sky130_fd_pr__model__parasitic__diode_ps2dn area=220 perim=60

* Estimated wire loads
cdiv vdiv vss 5f
cref vref vss 5f
cpg pg vss 10f
cout vout vss 20f

* Bottom plate of the switch's Miller MIM
* 70 x 70 um at 12.4 aF/um2 and 41 aF/um of edge
cswmim vout vss 72f

* Load switch n-well, ten pass sections in one well of about 6700 um2
* The kit has no n-well to substrate diode, so its deep n-well junction stands in.
xdnsw vss xsw.well sky130_fd_pr__model__parasitic__diode_ps2dn area=6700 perim=520
.ends monitor
