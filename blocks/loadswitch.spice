* Slew-limited load switch
.subckt loadswitch vstore pg vout vss

* Pass device, ten 200 um sections at L = 2
* L = 2 keeps the off leakage near 3 pA/um at tt, where L = 0.35 leaks 30 nA/um.
xpass1 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass2 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass3 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass4 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass5 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass6 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass7 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass8 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass9 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xpass10 vout gate vstore vstore sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58

* Fast turn-off
xoff gate pg vstore vstore sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull-down bias, two long devices from pg
* Each sits near pg/2, close to the zero-temperature-coefficient point, so the
* gate current spreads about 10 times over the corners instead of several hundred.
xbt pg pg bias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd gate bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Miller capacitor, about 10 pF
* vout then rises at I/C, near 300 V/s at tt, so the inrush into 1 uF stays near 0.3 mA.
xcm vout gate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends loadswitch
