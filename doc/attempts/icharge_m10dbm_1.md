# icharge_m10dbm, attempt 1: the network matched at 0 dBm

Charging current at -10 dBm, 1.0 V battery, every corner, against the specification's 2 uA.

| What was changed | View | Run | Figure at -10 dBm |
|---|---|---|---|
| Today's design: W = 144 um, the L-section of 21.5 nH and 0.015 pF matched near 450 ohm at 0 dBm | schematic core, before the layout | `make sensitivity` (harvest bench, signoff sim, 3 us runs from the 0 dBm pump levels) | -0.011, -0.006 and -0.153 uA at tt, ss_cold and ff_hot, transients that had not settled |
| The same, each run from the zero-drift pump levels | schematic rectifier with estimated loads, other blocks extracted | `make sensitivity` | -0.021, -0.007 and -0.178 uA at tt, ss_cold and ff_hot; eff_0dbm 25.1% at ss_cold, 0.9 V |
| The same design, drawn | extracted blocks | sign-off run of c432d27, harvest bench | -0.014, -0.008 and -0.131 uA at tt, ss_cold and ff_hot, against -0.024, -0.009 and -0.208 uA with no RF; eff_0dbm 25.08% at ss_cold, 0.9 V |

The network matched at 0 dBm gives the rectifier only about 0.5 V at -10 dBm (0.48 to 0.50 V in the model). A lossless L-section that matches R_t at 0 dBm gives at most 2 sqrt(2 P_av R_t) at -10 dBm, because the rectifier's light-load resistance is tens of kilohms. The devices barely conduct there, and the battery current is the reverse leakage of the core with 1 to 77 nA of rectified current on top.

The rectifier tables of the model bench give the amplitude that 2 uA needs into 1.0 V: about 0.70 V at ss_cold, 0.65 V at tt and 0.60 V at ff_hot. Solved over the whole network space at today's width (series inductor 21.5 to 36 nH, shunt capacitor 0.015 to 0.2 pF, at each corner's tables), the model caps the -10 dBm amplitude near 0.61 V for any L-section (meeva architecture, After the drawn core, Rows out of reach).
