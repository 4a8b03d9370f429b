# icharge_m10dbm, attempt 2: a 600 ohm transformation

Charging current at -10 dBm, 1.0 V battery, every corner, against the specification's 2 uA.

| What was changed | View | Run | Figure |
|---|---|---|---|
| The network and width sized for R_t = 600 ohm at 0 dBm: W = 36 um, 28.2 nH and 0.331 pF, Va 1.045 V at 0 dBm | schematic core, before the layout | `make sensitivity` (harvest bench, signoff sim, 3 us runs from the 0 dBm pump levels) | 0.24 uA at tt and 1.14 uA at ff_hot at -10 dBm; the ss_cold run stopped with a time step too small at rf; eff_0dbm at ss_cold, 0.9 V fell to 19.8%, below the specification's 24% |
| The same sizing (0.343 pF), each run from the zero-drift pump levels, with the pump nodes' junctions mended | schematic rectifier with estimated loads, other blocks extracted | `make sensitivity` | 0.32, 0.039 and 1.28 uA at tt, ss_cold and ff_hot at -10 dBm; eff_0dbm 20.5% at ss_cold, 0.9 V |

A higher transformation raises the -10 dBm amplitude but drives the rectifier deep into its low-efficiency range at 0 dBm, so eff_0dbm, which is served first, fails before icharge_m10dbm is met. 2 uA at ss_cold needs about 0.70 V, and the model caps the -10 dBm amplitude near 0.61 V for any L-section at today's width (meeva architecture, After the drawn core, Rows out of reach).
