* meeva monitor as drawn in the core: the core's drawing less the rectifier, the limiter and rf
* This is the LVS schematic of the layout cell meeva_monitor, which holds the reference, divider,
* comparator and load switch where the top cell places them, with every wire among them. The
* well junctions are in monitor.spice, the simulation wrapper.
.include reference.spice
.include divider.spice
.include comparator.spice
.include loadswitch.spice
.subckt meeva_monitor vstore vout pg trim3 trim2 trim1 trim0 vss
xref vstore vref trim3 trim2 trim1 trim0 vss reference
xdiv vstore vdiv vss divider
xcmp vstore vdiv vref pg vss comparator
xsw vstore pg vout vss loadswitch
.ends meeva_monitor
