* Power-good comparator with hysteresis
.subckt comparator vstore vdiv vref pg vss

* Bias from vref
* An lvt device at Vgs = vref carries about 25 pA/um at tt, so the comparator
* current tracks the reference and starts with it.
xnb nbias vref vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb nbias nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail source, eight mirror units
xt1 tail nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 tail nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 tail nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4 tail nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5 tail nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6 tail nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt7 tail nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt8 tail nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair, two units a side, n-well on tail
* Long, narrow units raise Vsg so that the pair keeps 0.15 V of drain headroom
* over the load. The 16 um2 units set the offset sigma near 2.7 mV.
* vref drives the mirror's output side, so that with no tail current outa rests
* low, which reads as below the threshold.
xa1 outa vref tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 outa vref tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 outb vdiv tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 outb vdiv tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hysteresis unit on the vref side, steered onto outa while pg is high
* One unit of L = 12 against two of L = 8 lowers the falling trip by about 14 mV at
* vdiv. The unit always conducts and only its drain is steered, because switching its
* source kicked vref by 25 mV through the gate capacitance at every pg rise.
xh1 hdrain vref tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhon hdrain pg outa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhoff hdrain pgb hdump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Dump load, a quarter of a mirror device's W/L
* It holds hdrain near the level of outa while pg is low. Dumped to vss, hdrain took
* its charge from outa at every pg rise and pg chattered on a slow ramp at ss and 0 C.
xhd hdump hdump vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load
* 8 x 2 um, drawn as one finger each: the gates on outb are a quarter of the former 16 x 4 um,
* so the first stage decides sooner on a store falling at 1 V/ms at ss and 0 C, where the tail
* carries about 1 nA. Half the width, or two 4 um fingers, raised the untrimmed trip's sigma
* at ss and 0 C from 22 to 26 and 27 mV on the schematic (pg bench, 30 samples).
xla outa outb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlb outb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Second stage, half the tail current, sense high while below the threshold
* Half the mirror's W/L, so that at balance it sinks the pull-ups' half of the tail current;
* its small gate keeps the load on outa low.
xn2 sense outa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2a sense nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b sense nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2c sense nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2d sense nbias vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense bootstrap to vstore, about 40 fF
* Below about 0.5 V at ss and 0 C the bias is not defined and the second stage's
* pull-ups give well under 1 pA, too little to lift the 20 fF on sense as vstore rises
* at tens of V/s. The MIM makes sense follow vstore by charge sharing instead, so pg
* is held low from 0 V. Its bottom plate is on vstore, where its own load is lost.
* 4 x 4 um: at 6 x 6 um its pull on sense as the store falls delayed pg by 4 mV at ss and
* 0 C (pgfall, schematic), and pg stayed under 0.09 V on the pgramp bench at both sizes.
xcs sense vstore sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Start-up hold
* A fast rise of the store lifts wait through xwc, and pg is held low until xws, biased from vref
* like the comparator, has drawn wait down through the detector's threshold. No latch holds the
* hold's state, so every fast rise arms it again, whatever the monitor did before. A slow rise,
* which the reference follows, leaves wait near vss.
* 10 x 10 um lifts wait by about 80% of a step from rest against the wiring on wait (about 40 fF).
xwc wait vstore sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 9 / 1 um: 0.14 ms at tt and 1.3 ms at ss and 0 C from a step, and released by 0.52 V on a
* 50 V/s ramp at ss and 0 C. While the store falls, xws conducts from its other end and holds
* wait near -0.15 V, so that the store's return lifts wait from there.
xws wait vref vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* Detector, threshold near 0.42 V
xw1p ready wait vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1n ready wait vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Gate capacitor on ready
* It keeps ready low for the nanoseconds before xw1n turns on. Without it ready followed a
* contact's edge to 0.46 V at tt and pg pulsed high for 60 ns.
xrcap vss ready vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xri1 notready ready vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xri2 notready ready vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverters
xo1n above sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p above sense vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2n below above vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2p below above vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate with ready, pg = not (below or notready)
* At a supply under the thresholds the short lvt pfet leaks about 14 times more per
* square than the nfet at Vgs = vstore, so the pull-downs have about ten times the pull-ups'
* W/L. pg is then low from the lowest supply at which any device can pull it.
xg1n pg below vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2n pg notready vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1p gmid below vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p pg notready gmid vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hysteresis control
xhn pgb pg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp pgb pg vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Fall boost
* A falling store pulls sfall below vss through the MIM, and xmb then draws up to C dV/dt from
* nbias, about 14 nA at 1 V/ms, so every mirror of the comparator speeds up while the store falls.
* xmb's current grows about e-fold for every 33 mV that sfall falls. 85 x 85 um against 60 x 60
* cut the lag of pg behind the falling trip at ss and 0 C from 39 to 33 mV on the schematic
* (pgfall bench); 100 x 100 gave 32 mV. xmd holds sfall near vss while the store rises or
* rests; at half its width the lag grew by 5 mV, because sfall then rests higher and xmb idles
* lower. The bottom plate is on vstore.
xcb sfall vstore sky130_fd_pr__cap_mim_m3_1 w=85 l=85
xmb nbias vref sfall vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd sfall sfall vss vss sky130_fd_pr__nfet_01v8_lvt w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58

* vdiv coupling to the store, about 130 fF
* The MIM adds to vdiv's coupling to vstore, so that a falling store moves vdiv ahead of vref and
* the comparator sees more overdrive. At 20 x 20 um the lag at ss and 0 C fell by only 2 mV.
xcx vdiv vstore sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends comparator
