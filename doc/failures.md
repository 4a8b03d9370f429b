# Design failures

Each entry gives what failed, its cause and its fix. Figures are from schematic simulations at the corner named.

## Rectifier and matching network

### Efficiency at 0 dBm, typical, below 33% (three attempts)

The row eff_0dbm_typ asks for 33% at tt with a 1.0 V battery. It stays open. The cause is the same in every attempt. A battery-loaded two-stage Dickson converts at about 1.04 (Vo/2N)/Va, so 33% overall would need Va near 0.74 V and a network above 0.93. At that amplitude the devices still conduct weakly, and the width that brings their input resistance down to a few hundred ohm also brings an input capacitance whose Q (omega R_in C_in) is 5 to 15. The L-section must absorb that capacitance, and its inductor, at Q 35, loses more the higher the total Q. At L = 0.35 um the input capacitance is almost all overlap and junction capacitance (0.107 pF of the 0.13 pF of a 48 um device at Va 0.3 V, where nothing conducts), so no length or bias moves it much.

1. Pump capacitors of 7.3 pF, W = 288 um, L = 0.35 um, series-inductor and shunt-capacitor network sized from a rectifier run without the well diodes: 23.2% at tt (harvest deck run by hand). The return loss was 7.8 dB. The network had been sized for the wrong resistance: the well diodes and the pad wire load were missing from the rectifier run, and the required resistance did not count the network's own loss.
2. Pump capacitors raised to 29 pF and the network sized from the rectifier run with the core's well diodes and wire load, at the delivered power. At W = 288 um the load is too capacitive for a shunt capacitor, and the shunt-inductor network of the plan gives 24.9% at tt with a return loss of 15.5 dB (25.7% once device 2's deep n-well was tied to its p-well, which loads the pump node with the deep n-well to substrate junction, 0.077 fF/um2, instead of the p-well to deep n-well junction, 0.38 fF/um2). A grid of the inductor and capacitor at plus and minus 10% found nothing better than the closed-form values.
3. The width swept at 96, 144 and 288 um, each at the Va where a network matched to it delivers what the rectifier takes (`make design`). W = 144 um matches at Va 0.87 V with an input Q low enough for a shunt capacitor, so the series-inductor network replaces the plan's shunt inductor: 28.3% at tt and 24.7% at ss_cold with a 0.9 V battery (signoff sim, harvest bench). A grid of the network at plus and minus 10% gives at most 0.3 percentage points more.

The best figure is 28.3% at tt, against 33%.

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

## Measurements

- The moderate-inversion efficiency of the reference paper's equation (28), as printed, grows without limit as Va rises. The code uses the ratio of the output power (26) to the input power (27), which reaches (32) at the conduction edge.
- The closed forms of Appendix A lose all precision within 1e-8 of the conduction amplitude, where the efficiency read -2. Near the edge the code integrates the defining integrals numerically.
- ngspice's default 9 digits in `wrdata` resolve only 1 ps at 300 us, so that close time steps printed as equal. The decks set numdgt to 12.
- The settling estimate read infinity on a settled 0 dBm run at ff_hot and 1.1 V, where the window means differ only by the simulator's scatter. Steps below 0.05% of the mean are now taken as scatter.
