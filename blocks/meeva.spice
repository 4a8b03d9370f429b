* meeva harvester core
.include monitor.spice
.subckt meeva rf vstore vout pg trim3 trim2 trim1 trim0 vss

* Blocks
xrect rf vstore vss n1 n2 n3 rectifier
xlim vstore vss limiter
xmon vstore vout pg trim3 trim2 trim1 trim0 vss monitor

* Pump device wells, kept out of the LVS schematic
* Devices 2 and 4 each sit in a p-well inside a deep n-well tied to that p-well, so that only the
* deep n-well to substrate junction, five times lower in capacitance per area, loads the pump node.
* Its forward bias at the pump node's negative peak is in the rectifying direction, like device 1's source.
* Device 3's p-well (n2) barely swings, so it shares a deep n-well on vstore.
* Areas are those of a 144 um device in two rows of 12 fingers, with the kit's well enclosures.
xdn2 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
xpw3 n2 vstore sky130_fd_pr__model__parasitic__diode_pw2dn area=260 perim=66
xdn3 vss vstore sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
xdn4 vss n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* Estimated wire loads
crf rf vss 60f
cstore vstore vss 100f
.ends meeva
