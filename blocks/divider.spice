* Storage node divider, vstore/6
.subckt divider vstore vdiv vss

* Six equal diode-connected devices, each in its own p-well tied to its source
* With no body effect every device sees the same Vgs, so the ratio holds over
* process and temperature. The p-well to deep n-well junctions are not in this schematic.
xd6 vstore vstore tap5 tap5 sky130_fd_pr__nfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
xd5 tap5 tap5 tap4 tap4 sky130_fd_pr__nfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
xd4 tap4 tap4 tap3 tap3 sky130_fd_pr__nfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
xd3 tap3 tap3 tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
xd2 tap2 tap2 vdiv vdiv sky130_fd_pr__nfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
xd1 vdiv vdiv vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
.ends divider
