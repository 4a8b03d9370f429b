* Test case: the reference's own 6 fF on vref
.subckt reference vstore vref vss
Cw0 vref vss 6f
.ends reference
