* meeva harvester core
.include monitor.spice
.subckt meeva rf vstore vout pg trim3 trim2 trim1 trim0 vss wpump=144 cside=38

* Blocks
xrect rf vstore vss n1 n2 n3 rectifier wpump={wpump} nf={max(1, nint(wpump / 6))} cside={cside}
xlim vstore vss limiter
xmon vstore vout pg trim3 trim2 trim1 trim0 vss monitor

* Pump device wells, kept out of the LVS schematic
* Devices 2 and 4 each sit in a p-well inside a deep n-well tied to that p-well, so that only the
* deep n-well to substrate junction, five times lower in capacitance per area, loads the pump node.
* Its forward bias at the pump node's negative peak is in the rectifying direction, like device 1's source.
* Device 3's p-well (n2) barely swings, so it shares a deep n-well on vstore. With no RF, n2 is held by
* nanoamperes, so its junction is well_pw2dn (wells.spice).
* Areas are those of a 144 um device in two rows of 12 fingers, with the kit's well enclosures.
xdn2 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
xpw3 n2 vstore well_pw2dn area=260 perim=66
xdn3 vss vstore sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
xdn4 vss n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* MIM bottom plates, estimated
* The kit's MIM is a plain capacitor whose second terminal is the met3 bottom plate. Each plate adds about
* 12.4 aF/um2 and 41 aF/um of edge to the substrate, scaled here with the MIM's own corner because the kit has
* no corner for metal to substrate. The pump tiles' plates sit on n1 and n3 and the limiter's feed-forward
* plate on vstore; the storage and output tiles' plates sit on vss.
.param bottom_scale={sw_cap_mim_ca / 2e-15}
cbp1 n1 vss {4 * bottom_scale * (12.4e-18 * cside * cside + 41e-18 * 4 * cside)}
cbp3 n3 vss {4 * bottom_scale * (12.4e-18 * cside * cside + 41e-18 * 4 * cside)}
cbpff vstore vss {bottom_scale * (12.4e-18 * 40 * 40 + 41e-18 * 4 * 40)}

* Estimated wire loads
crf rf vss 60f
cstore vstore vss 100f
.ends meeva
