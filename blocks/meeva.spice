* meeva harvester core: the six blocks and the nets between them, as drawn in the top cell
* This is the top's LVS schematic. The well junctions that Magic does not extract are in
* harvester.spice, the simulation wrapper that the benches instantiate.
.include rectifier.spice
.include limiter.spice
.include reference.spice
.include divider.spice
.include comparator.spice
.include loadswitch.spice
.subckt meeva rf vstore vout pg trim3 trim2 trim1 trim0 vss
xrect rf vstore vss n1 n2 n3 rectifier
xlim vstore vss limiter
xref vstore vref trim3 trim2 trim1 trim0 vss reference
xdiv vstore vdiv vss divider
xcmp vstore vdiv vref pg vss comparator
xsw vstore pg vout vss loadswitch
.ends meeva
