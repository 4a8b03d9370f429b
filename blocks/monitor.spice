* Power-good monitor
.subckt monitor vstore vout pg trim3 trim2 trim1 trim0 vss

* Leaf blocks
xref vstore vref trim3 trim2 trim1 trim0 vss reference
xdiv vstore vdiv vss divider
xcmp vstore vdiv vref pg vss comparator
xsw vstore pg vout vss loadswitch

* Estimated wire loads
cdiv vdiv vss 5f
cref vref vss 5f
cpg pg vss 10f
cout vout vss 20f
.ends monitor
