* Isolated p-well to deep n-well junction, for p-wells on high-impedance nodes
* The kit's diode sky130_fd_pr__model__parasitic__diode_pw2dn (SKY130 combined
* continuous diode models, isolated p-well to n-well diode) with its series
* resistance left out. The kit gives rs = 900e-12 ohm per um2 of area, a few
* picoohms, whose 2e11 S beside a node held by nanoamperes leaves ngspice's matrix
* singular: on a 1 GOhm node the operating point fails, and in the divider and the
* reference it settles on false points. Every other parameter, and the corner
* parameters sw_pw_dnw_cj and sw_func_pw_dnw_cj, are the kit's. The kit diode
* stays on low-impedance nodes.
.subckt well_pw2dn a c area=1 perim=1
dj a c pw2dn_nors area={area} pj={perim}
.model pw2dn_nors d
+ level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0
+ ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends well_pw2dn

* Deep n-well to substrate junction, for a deep n-well on a high-impedance or swinging node
* The kit's sky130_fd_pr__model__parasitic__diode_ps2dn with its series resistance left
* out, for the same reason, and with its corner parameters sw_dnw_sub_cj and
* sw_func_dnw_sub_cj. ngspice 45 takes the sidewall's depletion charge above fcs*php from
* the area junction's grading, so the charge steps by about 1.4 fC as a pump node passes
* -0.27 V and a transient can stop with a time step too small. fcs is set where the kit's
* own sidewall charge meets that value, with ngspice's tlevc=1 potentials referred to 27 C,
* so the charge is continuous. Below that bias the junction is the kit's.
.subckt well_ps2dn a c area=1 perim=1
dj a c ps2dn_nors area={area} pj={perim}
.model ps2dn_nors d
+ level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ fcs={1-pwr(1-(0.5348-0.0025003*(temper-27))*(1-pwr(0.5,0.51))/0.51*(1-0.20024)/(0.5348-0.001675*(temper-27)),1/(1-0.20024))}
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 rs=0
+ ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends well_ps2dn

* Rectifier wells at the drawn areas (make layout prints them)
* Devices 2 and 4 each sit in a p-well inside a deep n-well tied to that p-well, so that only the
* deep n-well to substrate junction, five times lower in capacitance per area, loads the pump node.
* Its forward bias at the pump node's negative peak is in the rectifying direction, like device 1's source,
* and takes well_ps2dn, whose charge stays continuous there.
* Device 3's p-well (n2) barely swings, so it shares a deep n-well on vstore. With no RF, n2 is held by
* nanoamperes, so its junction is well_pw2dn.
.subckt rectifier_wells n1 n2 n3 vstore vss
xdn2 vss n1 well_ps2dn area=244.1 perim=64.3
xpw3 n2 vstore well_pw2dn area=182.0 perim=56.1
xdn3 vss vstore sky130_fd_pr__model__parasitic__diode_ps2dn area=244.1 perim=64.3
xdn4 vss n3 well_ps2dn area=244.1 perim=64.3

* Take out Magic's linear well capacitance
* Magic extracts each well as a linear 120 aF/um2 area capacitance and no junction. The kit's diodes
* above model the same junctions with their bias and sidewalls, so the linear part is cancelled over
* each deep n-well with its n-well ring (270.4 um2) and over device 3's p-well (182.0 um2).
cx2 n1 vss {-120e-18 * 270.4}
cx3 n2 vstore {-120e-18 * 182.0}
cx3dn vstore vss {-120e-18 * 270.4}
cx4 n3 vss {-120e-18 * 270.4}
.ends rectifier_wells

* Divider wells at the drawn areas (make layout prints them)
* Six p-wells, each on its device's source, share one deep n-well on vstore. The p-wells on
* nanoampere nodes use well_pw2dn, the bottom one on vss the kit's diode. The end p-wells also
* hold the dummies.
.subckt divider_wells vstore vdiv tap2 tap3 tap4 tap5 vss
xpw6 tap5 vstore well_pw2dn area=264.7 perim=65.1
xpw5 tap4 vstore well_pw2dn area=178.0 perim=54.3
xpw4 tap3 vstore well_pw2dn area=178.0 perim=54.3
xpw3 tap2 vstore well_pw2dn area=178.0 perim=54.3
xpw2 vdiv vstore well_pw2dn area=178.0 perim=54.3
xpw1 vss vstore sky130_fd_pr__model__parasitic__diode_pw2dn area=264.7 perim=65.1
xdn vss vstore sky130_fd_pr__model__parasitic__diode_ps2dn area=1573.9 perim=209.6

* Take out Magic's linear well capacitance, as in rectifier_wells
cx6 tap5 vstore {-120e-18 * 264.7}
cx5 tap4 vstore {-120e-18 * 178.0}
cx4 tap3 vstore {-120e-18 * 178.0}
cx3 tap2 vstore {-120e-18 * 178.0}
cx2 vdiv vstore {-120e-18 * 178.0}
cx1 vss vstore {-120e-18 * 264.7}
cxdn vstore vss {-120e-18 * 1658.4}
.ends divider_wells

* Reference wells at the drawn areas (make layout prints them)
* The upper device's p-well and deep n-well are both on vref, so only the deep n-well's junction
* to the substrate loads vref.
.subckt reference_wells vref vss
xdn vss vref well_ps2dn area=222.9 perim=60.9
cxdn vref vss {-120e-18 * 247.9}
.ends reference_wells

* Load switch n-well at the drawn area (make layout prints it)
* The pass device's n-well is on well, so that it can be biased forward while the switch is on.
* The kit's models have no n-well to substrate diode, so its deep n-well junction stands in.
.subckt loadswitch_wells well vss
xdn vss well sky130_fd_pr__model__parasitic__diode_ps2dn area=6047.1 perim=314.4
cxdn well vss {-120e-18 * 6047.1}
.ends loadswitch_wells
