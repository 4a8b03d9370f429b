# eff_0dbm_typ, attempt 1: network sized without the wells

Efficiency at 0 dBm, tt, with a 1.0 V battery, against the specification's 33%.

| What was changed | View | Run | Figure |
|---|---|---|---|
| Pump devices of W = 288 um and L = 0.35 um, 7.3 pF pump capacitors, a series inductor and shunt capacitor sized in closed form from a rectifier-alone run without the well diodes or the pad wire load | schematic, first build, without the MIM bottom plates | harvest deck run by hand in ngspice, tt, 1.0 V | 23.2%, return loss 7.8 dB |

The network was sized for the wrong resistance. The rectifier-alone run left out the well diodes and the pad wire load, and the required resistance did not count the network's own loss, so the match was poor and the pump capacitors' own drop limited the current.
