* meeva harvester core
.include monitor.spice
.subckt meeva rf vstore vout pg trim3 trim2 trim1 trim0 vss

* Blocks
xrect rf vstore vss n1 n2 n3 rectifier
xlim vstore vss limiter
xmon vstore vout pg trim3 trim2 trim1 trim0 vss monitor

* Rectifier wells, kept out of the LVS schematic
xrwells n1 n2 n3 vstore vss rectifier_wells

.ends meeva
