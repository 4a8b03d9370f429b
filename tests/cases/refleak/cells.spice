* Test case: a flat core extraction in the form signoff writes, with three reference devices
* (drain or source on vref or on a reference net), a comparator device whose gate alone is on
* vref, a divider device, and a device line continued on a second line.
.subckt meeva rf vstore vout pg trim3 trim2 trim1 trim0 vss
X1 vref vref xref_seg3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X2 xref_seg3 trim3 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X3 vstore vstore vref vref
+ sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=4
X4 xcmp_tail vref xcmp_a vstore sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=4
X5 xdiv_tap2 xdiv_tap2 vdiv vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=4
Cw0 vref vss 1f
.ends meeva
