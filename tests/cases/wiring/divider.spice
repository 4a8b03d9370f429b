* Test case: the divider's own 5 fF on vdiv
.subckt divider vstore vdiv vss
Cw0 vdiv vss 5e-15
.ends divider
