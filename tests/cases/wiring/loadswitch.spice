* Test case: the load switch's own 20 fF on pg
.subckt loadswitch vstore pg vout vss
Cw0 pg vss 20f
Cw1 vout vss 3f
.ends loadswitch
