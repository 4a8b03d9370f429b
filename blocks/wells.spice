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

* Deep n-well to substrate junction, for a deep n-well on a high-impedance node
* The kit's sky130_fd_pr__model__parasitic__diode_ps2dn with its series resistance left
* out, for the same reason, and with its corner parameters sw_dnw_sub_cj and
* sw_func_dnw_sub_cj.
.subckt well_ps2dn a c area=1 perim=1
dj a c ps2dn_nors area={area} pj={perim}
.model ps2dn_nors d
+ level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 rs=0
+ ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends well_ps2dn
