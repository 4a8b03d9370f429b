* meeva monitor for simulation: the monitor as drawn in the core and its well junctions
* The power-good, trim and leakage benches hold the storage node from a source with no RF, where
* the rectifier and limiter only load that source, so they run the monitor cell as drawn in the
* core (meeva_monitor.spice), at under half the devices of the whole core. The well lines are
* those of harvester.spice for the same blocks.
.include meeva_monitor.spice
.include wells.spice
.subckt monitor vstore vout pg trim3 trim2 trim1 trim0 vss
xcore vstore vout pg trim3 trim2 trim1 trim0 vss meeva_monitor
xrefwells xcore.vref vss reference_wells
xdivwells vstore xcore.vdiv xcore.xdiv.tap2 xcore.xdiv.tap3 xcore.xdiv.tap4 xcore.xdiv.tap5 vss divider_wells
xswwells xcore.xsw.well vss loadswitch_wells
.ends monitor
