# eff_0dbm_typ, attempt 3: width swept at the matched amplitude

Efficiency at 0 dBm, tt, with a 1.0 V battery, against the specification's 33%.

| What was changed | View | Run | Figure |
|---|---|---|---|
| W swept at 96, 144 and 288 um, each at the Va where a network matched to it delivers what the rectifier takes (`make design`); W = 144 um matches at Va 0.87 V with an input Q low enough for a series inductor and shunt capacitor, 22.7 nH and 0.15 pF | schematic, first build, without the MIM bottom plates | sign-off run of the first build | 28.3% |
| The same design with the MIM bottom plates, 38 um pump tiles (11.6 pF) and the network re-tuned to 21.5 nH and 0.015 pF | schematic | sign-off run | 27.99% |
| The same design, drawn | extracted blocks | sign-off run of the drawn core (commit 4629665) | 28.08% |
| The same, the harvest run started from zero-drift pump levels at a 40 ps step | extracted blocks | sign-off run of c432d27 | 28.04% |

The rectifier's input Q, omega C_in R_in, does not depend on the width, because its conductance and capacitance both scale with it, so the width only sets R_in. A battery-loaded two-stage Dickson converts at about 1.04 (Vo/2N)/Va, and with an inductor Q of 35 the chain peaks near 28% at tt for any width (design sweep, L = 0.35 um). 33% would need a rectifier above 35.5% at a Q under about 2.5, which this device reaches only near Va 0.65 V, where its Q is about 60. The row is out of reach with the specification's device and stage count.
