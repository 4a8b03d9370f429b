* Schematic loads for the design scripts
* The drawn rectifier's extraction holds its MIM bottom plates and wiring. The design scripts size
* the rectifier on the schematic, where these estimates stand in for them: each pump tile's met3
* plate adds about 12.4 aF/um2 and 41 aF/um of edge to the substrate, scaled with the MIM's own
* corner, and the rf wire about 60 fF. The pump wells' linear capacitance stands in for Magic's, which
* rectifier_wells cancels, so that the kit's junctions are counted once in both views.
.subckt schematic_loads rf n1 n3 vss cside=38
.param bottom_scale={sw_cap_mim_ca / 2e-15}
cbp1 n1 vss {4 * bottom_scale * (12.4e-18 * cside * cside + 41e-18 * 4 * cside)}
cbp3 n3 vss {4 * bottom_scale * (12.4e-18 * cside * cside + 41e-18 * 4 * cside)}
crf rf vss 60f

* Put back the linear well capacitance that Magic extracts and rectifier_wells takes out
cx2 n1 vss {120e-18 * 270.4}
cx4 n3 vss {120e-18 * 270.4}
.ends schematic_loads
