* Two-stage Dickson rectifier
.subckt rectifier rf vstore vss n1 n2 n3 wpump=144 lpump=0.35 nf=24 cside=38

* Pump devices, bulk on gate and drain
* Width sets about 410 ohm at Va 0.87 V, where the L-section delivers what the rectifier takes at 0 dBm.
* Wider devices conduct at a lower Va but add input capacitance faster than the network can absorb it.
* Length 0.35 um has the lowest input Q of the lengths swept, as the pocket implant raises VTH at 0.15 um.
* Forward body bias while conducting lowers the threshold; a source tie would short each stage at the reverse peak.
* 6 um fingers with shared sources keep the source junction, which loads the pump node, small.
xd1 vss vss n1 vss sky130_fd_pr__nfet_01v8_lvt w={wpump} l={lpump} nf={nf} ad={wpump*0.29/2} as={wpump*0.29/2} pd={wpump+nf*0.58} ps={wpump+nf*0.58}
xd2 n1 n1 n2 n1 sky130_fd_pr__nfet_01v8_lvt w={wpump} l={lpump} nf={nf} ad={wpump*0.29/2} as={wpump*0.29/2} pd={wpump+nf*0.58} ps={wpump+nf*0.58}
xd3 n2 n2 n3 n2 sky130_fd_pr__nfet_01v8_lvt w={wpump} l={lpump} nf={nf} ad={wpump*0.29/2} as={wpump*0.29/2} pd={wpump+nf*0.58} ps={wpump+nf*0.58}
xd4 n3 n3 vstore n3 sky130_fd_pr__nfet_01v8_lvt w={wpump} l={lpump} nf={nf} ad={wpump*0.29/2} as={wpump*0.29/2} pd={wpump+nf*0.58} ps={wpump+nf*0.58}

* Pump capacitors, four 38 um tiles, about 11.6 pF each
* Each tile's met3 bottom plate loads n1 or n3 with about 24 fF to the substrate, which the network must
* absorb, so the tiles are as small as the pump's own drop, about N/(f C) times the stage current, allows.
* Of tiles of 34, 38, 42 and 46 um, 38 um gave the best efficiency at ss and 0 C (harvest bench); 46 um cost 0.4 pp.
xc1a rf n1 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc1b rf n1 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc1c rf n1 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc1d rf n1 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc3a rf n3 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc3b rf n3 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc3c rf n3 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc3d rf n3 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* First-stage storage capacitor, equal to the pump capacitors
xc2a n2 vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc2b n2 vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc2c n2 vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc2d n2 vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* Output capacitor, about 5.8 pF
* Returns the last stage's ripple locally, so the bond and battery wiring carry less RF current.
xc4a vstore vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xc4b vstore vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
.ends rectifier
