* Test case: a core whose wiring adds 2 fF to vref, 5 fF to vdiv and 30 fF to pg
.subckt meeva vstore vref vdiv pg vss
Cw0 vref vss 12f
Cw1 vref vdiv 1e-15
Cw2 vdiv vss 2.4e-14
Cw3 pg vss 0.08p
Cw4 pg vstore 10f
Cw5 vstore vss 1p
.ends meeva
