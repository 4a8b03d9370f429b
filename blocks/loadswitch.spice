* Slew-limited load switch with forward body bias
.subckt loadswitch vstore pg vout vss

* Pass device, ten 210 um sections at L = 2
* Their n-well is the node well, not vstore, so that it can be biased forward while on.
* 2100 um is the width at which the drop at ss and 0 C and the off leakage at ff and 70 C
* leave about the same margin. L = 2 has the lowest on-resistance times off current of the
* lengths up to 5 um, and a stack of two gains under 10%, because L = 2 has almost no DIBL.
xpass1 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass2 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass3 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass4 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass5 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass6 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass7 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass8 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass9 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58
xpass10 vout gate vstore well sky130_fd_pr__pfet_01v8_lvt w=210 l=2 ad=60.9 as=60.9 pd=420.58 ps=420.58

* Fast turn-off
xoff gate pg vstore vstore sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull-down bias, two long devices from pg
xbt pg pg bias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd gate bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Well release while pg is low
xwup well pg vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Well pull-down while pg is high
* The falling gate kicks the well down through the gate capacitance, and six devices in
* series hold it there with about 0.1 nA at ss and 0 C and 5.5 nA at ff and 70 C. The well
* then sits 0.31 V below vstore at ss and 0 C, which takes the drop at 1 mA from 56 to 46 mV.
* The vertical pnp under the sources multiplies this current into the substrate, and the
* kit's MOSFET model leaves it out, so the string is kept long.
xwdn1 well bias wd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn2 wd1 bias wd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn3 wd2 bias wd3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn4 wd3 bias wd4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn5 wd4 bias wd5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn6 wd5 bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Miller capacitor, about 10 pF
* vout rises at the pull-down current over this capacitor, about 200 V/s at tt and 2 V/ms
* at ff and 70 C, where the bias is 35 nA. The charging current into 1 uF stays near 2 mA.
* The bottom plate, the second terminal, is on vout, where its 72 fF to the substrate is
* lost in the tag's 1 uF.
xcm gate vout sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends loadswitch
