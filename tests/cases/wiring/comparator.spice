* Test case: the comparator's own 5 fF on vref, 15 fF on vdiv and 40 fF on pg
.subckt comparator vstore vdiv vref pg vss
Cw0 vref vss 5f
Cw1 vdiv vss 15f
Cw2 pg vss 40f
.ends comparator
