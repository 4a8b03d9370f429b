# icharge_m10dbm, attempt 3: a 900 ohm transformation

Charging current at -10 dBm, 1.0 V battery, every corner, against the specification's 2 uA.

| What was changed | View | Run | Figure |
|---|---|---|---|
| The network and width sized for R_t = 900 ohm at 0 dBm: W = 12 um, 35.2 nH and 0.252 pF, Va 1.267 V at 0 dBm | schematic core, before the layout | `make sensitivity` (harvest bench, signoff sim, 3 us runs from the 0 dBm pump levels) | 0.49, 0.02 and 3.34 uA at tt, ss_cold and ff_hot at -10 dBm; the 0 dBm run at ss_cold, 0.9 V stopped with a time step too small at rf, and the rectifier alone converts only about 23% at that amplitude |
| The same sizing (0.256 pF), each run from the zero-drift pump levels, with the pump nodes' junctions mended | schematic rectifier with estimated loads, other blocks extracted | `make sensitivity` | 1.26, 0.115 and 4.41 uA at tt, ss_cold and ff_hot at -10 dBm; eff_0dbm 17.2% at ss_cold, 0.9 V |

Even this transformation, which gives up eff_0dbm, leaves ss_cold more than an order short of 2 uA. At Va near 1.27 V the pump nodes swing far enough below ground that their deep n-well junctions to the substrate conduct forward. One fixed network cannot serve both binding rows with two stages, so the design keeps the 0 dBm match. The stage-count option, which the specification names as later work, is the route to -10 dBm (meeva architecture, After the drawn core, Rows out of reach and Stage-count option).
