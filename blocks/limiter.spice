* Shunt limiter
.subckt limiter vstore vss

* Sense vstore through one long diode in its own n-well
* A 2 um length keeps the sense current near 11 nA at 1.0 V, tt; shorter devices pass 2 to 5 times more.
xsense vstore gate gate vstore sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull the gate down through about 15 Mohm
* Sets the knee: a larger value clamps lower but leaks more through the shunt at ff and 70 C.
xpull gate vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2000

* Couple the gate forward to vstore, about 3.2 pF
* Matches the divider's high-frequency ratio to its DC ratio near 1.5 mA, so vstore settles after a step with no
* slow tail and the loop stays near 90 deg. A fast battery edge lifts the gate with it: a 1 us edge to 1.1 V at ff
* and 70 C draws about 16 mA for a few microseconds.
xff gate vstore sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Shunt vstore through 30 fingers of 10 um
* Fingers under 7 um leak about 7 times more per micron at ff and 70 C. 300 um sinks 5 mA at 1.80 V, ss and 0 C.
xshunt vstore gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4
.ends limiter
