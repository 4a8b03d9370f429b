* Antenna, matching network and pad
.subckt rfsource ant rf vss lmatch=21.5n cmatch=0.015p

* Element values
* Chosen on the harvest bench at ss and 0 C with a 0.9 V battery, where eff_0dbm is tightest, from a grid
* around the closed form of make design: 20 to 22 nH and 0.005 to 0.08 pF changed the efficiency by under
* 0.6 pp, so the network sits on a plateau.

* Antenna, 50 ohm, open-circuit peak sqrt(8 x 50 ohm x Pav)
vant src vss sin(0 {sqrt(8*50*1e-3*pwr(10, pav_dbm/10))} 915meg)
rant src ant 50

* L-section, series inductor with Q 35, shunt capacitor with Q 200 (omega = 5.749e9 at 915 MHz)
* The shunt element is a capacitor because the rectifier's own capacitance already supplies most of the
* susceptance that the match needs; a shunt inductor would have to resonate it away at Q 35.
lm ant lm1 {lmatch}
rlm lm1 match {5.749e9*lmatch/35}
cm match cm1 {cmatch}
rcm cm1 vss {1/(5.749e9*cmatch*200)}

* Bond wire and pad
lbond match rf 1n
cpad rf vss 200f
.ends rfsource
