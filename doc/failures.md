# Design failures

Each entry gives what failed, its cause and its fix. Figures are from schematic simulations at the corner named.

## Rectifier and matching network

### Efficiency at 0 dBm, typical, below 33% (three attempts)

The row eff_0dbm_typ asks for 33% at tt with a 1.0 V battery. It stays open. The cause is the same in every attempt. A battery-loaded two-stage Dickson converts at about 1.04 (Vo/2N)/Va, so 33% overall would need Va near 0.74 V and a network above 0.93. At that amplitude the devices still conduct weakly, and the width that brings their input resistance down to a few hundred ohm also brings an input capacitance whose Q (omega R_in C_in) is 5 to 15. The L-section must absorb that capacitance, and its inductor, at Q 35, loses more the higher the total Q. At L = 0.35 um the input capacitance is almost all overlap and junction capacitance (0.107 pF of the 0.13 pF of a 48 um device at Va 0.3 V, where nothing conducts), so no length or bias moves it much.

1. Pump capacitors of 7.3 pF, W = 288 um, L = 0.35 um, series-inductor and shunt-capacitor network sized from a rectifier run without the well diodes: 23.2% at tt (harvest deck run by hand). The return loss was 7.8 dB. The network had been sized for the wrong resistance: the well diodes and the pad wire load were missing from the rectifier run, and the required resistance did not count the network's own loss.
2. Pump capacitors raised to 29 pF and the network sized from the rectifier run with the core's well diodes and wire load, at the delivered power. At W = 288 um the load is too capacitive for a shunt capacitor, and the shunt-inductor network of the plan gives 24.9% at tt with a return loss of 15.5 dB (25.7% once device 2's deep n-well was tied to its p-well, which loads the pump node with the deep n-well to substrate junction, 0.077 fF/um2, instead of the p-well to deep n-well junction, 0.38 fF/um2). A grid of the inductor and capacitor at plus and minus 10% found nothing better than the closed-form values.
3. The width swept at 96, 144 and 288 um, each at the Va where a network matched to it delivers what the rectifier takes (`make design`). W = 144 um matches at Va 0.87 V with an input Q low enough for a shunt capacitor, so the series-inductor network replaces the plan's shunt inductor. With the closed-form network (22.7 nH, 0.29 pF) the harvest bench gives 27.9% at tt and 24.3% at ss_cold with a 0.9 V battery (signoff sim); with the shunt capacitor at 0.15 pF (next entry), 28.3% at tt and 25.1% at ss_cold, 0.9 V (sign-off run).

The best figure is 28.3% at tt in the sign-off run, against 33%, with the network's capacitor at 0.15 pF (see the next entry).

### Closed-form shunt capacitor too large

The closed form gives 0.29 pF for the shunt capacitor from the rectifier's first-harmonic admittance under a sine. In the harvester the pad voltage carries the rectifier's harmonics, and the whole chain peaks near 0.15 pF: 28.4% against 27.9% at tt, and 25.1% against 24.3% at ss_cold with a 0.9 V battery. The network uses 0.15 pF, and the inductor keeps its closed-form value.

### Charging current stopped growing with width

With 7.3 pF pump capacitors, widening the devices from 96 to 340 um at Va 0.8 V raised the charging current only from 56 to 69 uA. The pump capacitors' own drop, about N/(f C) times the stage current, ate the overdrive of devices that conduct exponentially. The fix was 29 pF a pump capacitor.

### Charging current at -10 dBm

With the network matched at 0 dBm, the rectifier sees only about 0.45 V at -10 dBm. The devices do not conduct there, and the mean battery current is a few tens of nA of reverse leakage at every corner. This confirms the second finding of the design review. A rectifier that reaches 2 uA at -10 dBm would need a network matched at that power, at the cost of the 0 dBm efficiency that is served first. The row stays open.

### Slow transients with the well diodes

A p-well to deep n-well diode on a pump node made the core's transient about 20 times slower, and rectifier runs at Va above 1.0 V took over 5 minutes each. The swinging pump nodes now carry only deep n-well to substrate diodes, and the design sweep stops at Va 1.0 V.

## Limiter

- A stack of two pfet_01v8 sense devices clamped at about 2.3 V at tt, because each needs about 0.85 V even at 0.1 uA. One device is used.
- A sense device of L = 0.5 um over 2.2 Mohm leaked 76 nA at 1.0 V, tt, against a budget near 20 nA. L = 2 um over about 15 Mohm gives 10.7 nA.
- With 5 um fingers the shunt leaked 133 nA at 1.0 V, ff and 70 C. Below about 7 um a finger, nfet_01v8 leaks about 7 times more per micron. 10 um fingers give 92 nA for the whole limiter.
- With a 2 fF feed-forward capacitor, a 1.5 mA step from 1.6 V overshot to 1.80 V at ss_cold and dipped to 1.19 V at ff_hot. With 0.8 pF the clamp level still drifted by 3.5 mV over 2 us. 3.2 pF matches the high-frequency ratio of the gate divider to its DC ratio and removes the tail.
- In a transient, a diode's [id] includes its capacitance current, which looked like milliamperes of well junction current. The clamp bench subtracts [capcur].

## Power-good monitor

- The reference drifted 5 to 20 mV over 0 to 70 C with wider or longer lower devices, because the zero-Vgs lvt current rises faster with temperature than the nfet_01v8's at 0.15 V. Unit cells of W = 1 um, L = 0.25 um hold the drift near 1.7 mV at every process corner.
- The reference takes 3.4 ms to settle at ss_cold, against 2 ms. Its time constant is its own current over its own capacitance, which width scaling does not change. A faster lower device reached 1.9 ms with no comparator load but added about 10 mV of drift. Not fixed.
- The power-good sweep stalled with a time step too small, because the comparator's ready node floated at picoamperes. A pfet now latches ready to vstore.
- The load switch never turned on at ff_hot: its short-channel turn-off pfet leaked more than the pull-down current. That device is now 2 um long.
- A single 2000 um pass device has no model, as the kit's models stop near 1 mm. The pass device is ten 200 um instances.
- Hysteresis was 128 mV with a full-size hysteresis unit. The unit at L = 12 um gives 89 mV at tt.
- The comparator's bias start kicked vref up by about 50 mV at ss_cold, through the input gates. Moving the input n-wells to vstore made settling worse (6.6 ms), so the kick remains. The hysteresis unit's drain, not its source, is now steered, so pg edges do not disturb vref.
- The start-up hold took over 15 ms at ss_cold with its device's bulk on vss. Bulk on the ready node and a MOS capacitor against the edge kick give 9.3 ms at ss_cold, 1.1 ms at tt and 42 us at ff_hot, against vref settling of 3.4, 0.19 and 0.04 ms.
- Whole-core power-good sweeps did not finish in 10 minutes: the rectifier's well diodes stall the time step. The pg, pgtrim and startup benches instantiate the four monitor blocks with their wire loads, and the rectifier and limiter, which do not move vstore through 10 ohm, are left out.
- The trim search at ff_hot found no edge: the first code's threshold there is 1.17 V, above the first ramp's 1.15 V top. The first ramp now reaches 1.3 V. The trimmed part's re-measure at 70 C, ff still finds no edge, and the row stays open there.
- With the monitor's p-well to deep n-well junctions added as the kit's pw2dn diode, the idle bench settled on false operating points (the divider at 1.5 uA with a tap at 0.15 V, vref at 7 uV) and its transient did not finish. The kit's model gives a series resistance of 900e-12 ohm per um2 of area, a few picoohms, whose 2e11 S beside a node held by nanoamperes leaves the matrix singular (one pw2dn on a 1 Gohm node fails its operating point in ngspice). The p-wells on nanoampere nodes now use well_pw2dn in `blocks/wells.spice`, the kit's diode with every parameter and corner parameter kept but the series resistance left out. Idle at tt moved from 21.07 to 21.11 nA (signoff sim, schematic).
- The idle bench crawled at ff_hot with the trapezoidal rule, and at tt with gear and a 20 us step. Gear with a 10 us step runs in seconds at both.
- The harvest run at ff_hot and -10 dBm stopped with a time step too small at the first pump node with a 25 ps step. A 20 ps step runs at every corner.

## Measurements

- The moderate-inversion efficiency of the reference paper's equation (28), as printed, grows without limit as Va rises. The code uses the ratio of the output power (26) to the input power (27), which reaches (32) at the conduction edge.
- The closed forms of Appendix A lose all precision within 1e-8 of the conduction amplitude, where the efficiency read -2. Near the edge the code integrates the defining integrals numerically.
- ngspice's default 9 digits in `wrdata` resolve only 1 ps at 300 us, so that close time steps printed as equal. The decks set numdgt to 12.
- The settling estimate read infinity on a settled 0 dBm run at ff_hot and 1.1 V, where the window means differ only by the simulator's scatter. Steps below 0.05% of the mean are now taken as scatter.
