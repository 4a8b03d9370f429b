# eff_0dbm_typ, attempt 2: larger pump capacitors and a shunt inductor

Efficiency at 0 dBm, tt, with a 1.0 V battery, against the specification's 33%.

| What was changed | View | Run | Figure |
|---|---|---|---|
| Pump capacitors raised to 29 pF, W = 288 um, the network sized from a rectifier-alone run with the core's well diodes and wire load at the delivered power; at this width the load is too capacitive for a shunt capacitor, so the plan's shunt-inductor network was used | schematic, first build, without the MIM bottom plates | harvest bench, tt, 1.0 V | 24.9%, return loss 15.5 dB |
| The same, with device 2's deep n-well tied to its own p-well | same | same | 25.7% |

A grid of the inductor and the capacitor at plus and minus 10% around the closed form found nothing better. The shunt inductor must resonate the rectifier's large input capacitance at Q 35, which costs several points.
