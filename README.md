# meeva

meeva is a 915 MHz RF energy-harvesting front end for a battery-less sensor tag, on SKY130. RF power from a 50 ohm antenna passes an off-chip L-section, a bond wire and the pad into a two-stage Dickson rectifier, which charges a 1.0 V storage battery (valid from 0.9 to 1.1 V) behind 10 ohm. A shunt limiter holds the storage node below 1.95 V when the battery is replaced by a small capacitor at high power. A nanowatt power-good monitor compares a divided storage voltage with a two-transistor reference and drives a load switch that hands the storage node to the tag.

## How it works

The rectifier has four diode-connected nfet_01v8_lvt devices and MIM pump capacitors. Each device's bulk is tied to its gate and drain, so the source junction is forward biased while the device conducts and its threshold drops. Devices 2 to 4 sit in isolated p-wells inside deep n-wells. Devices 2 and 4 each have their own deep n-well tied to their p-well, so that only the low-capacitance deep n-well to substrate junction loads their pump node, and device 4's p-well, which peaks near 3/4 vstore + Va, never forward-biases a junction to vstore. Device 3's p-well barely swings and shares a deep n-well on vstore. Each pump capacitor is four 38 um MIM tiles. The kit's MIM has its met3 bottom plate on its second terminal, about 24 fF to the substrate a tile, so the pump tiles' plates load n1 and n3. Magic extracts them from the drawn tiles, and the tiles are as small as the pump's own drop allows.

The rectifier is sized by the non-iterative method of *A Non-Iterative Method for Design of Radio Frequency Energy Harvesters* (Izad et al., IEEE TCAS-I, 2024), Section II-B. The rectifier alone is swept against its input amplitude Va, and its first-harmonic input resistance and capacitance give the L-section in closed form (the same paper, Section III). The efficiency of a battery-loaded two-stage Dickson falls as 1.04 (Vo/2N)/Va, while its input capacitance, set mostly by overlap and junctions, rises with the width that a low Va needs. Va_opt is therefore taken where rectifier and network together are most efficient, at the amplitude where a network matched to the rectifier delivers exactly the power that the rectifier takes. At the chosen width the rectifier's own capacitance supplies most of the susceptance that the match needs, so the L-section is a series inductor and a small shunt capacitor. A shunt inductor would have to resonate that capacitance away at Q 35, which cost 3 percentage points at tt.

The power-good monitor divides vstore by 6 with a stack of diode-connected devices, each in its own well, and compares the result with a zero-Vgs reference near 0.15 V in a self-biased hysteretic comparator. The reference's lower device is a base of 52 unit cells and four trim segments of 7, 15, 32 and 68 cells for a one-point trim. Each step in vref is about n kT/q times the log of the ratio between neighbouring widths, so the segments were chosen by a search (`design/trim_segments.py`) for the smallest largest ratio over a width range of 3.35 to 1. Each segment is larger than the sum of the smaller ones, so a higher code is always a wider device and a lower threshold. The part is trimmed at 27 C to the code whose rising trip lies nearest 0.903 V, 3 mV above the target, because the trimmed trip drifts mostly downwards away from 27 C (the datasheet gives the procedure). A start-up hold keeps pg low after every fast rise of the store, whether the battery is first connected or its contact closes again after an outage. The rise lifts a node through a MIM, and an lvt device biased from vref, like the comparator, draws it down again through a detector, about 0.14 ms at tt and 1.3 ms at ss and 0 C after a step from rest. The hold has no latch, so no edge can set it, and a rise slow enough for the reference to follow leaves it unarmed (see Power-good on a falling store, on a battery contact and on fast ramps). The comparator's bias comes from vref and is only picoamperes to about a nanoampere at ss and 0 C, too little to slew its nodes when the store collapses. A fall boost therefore raises the bias mostly while vstore falls: an 85 um MIM from vstore pulls a source node below vss, and a device with its gate on vref then draws up to C dV/dt from the bias node, about 14 nA at 1 V/ms. pg is low from the lowest supply at which any device conducts: with no tail current the comparator's mirror reads "below", and the output gate's pull-downs are ten times stronger than its pull-ups. The load switch (ten 210 um pfet_01v8_lvt sections at L = 2 um) is slew-limited by a MIM Miller capacitor, so that the inrush into the tag's 1 uF stays under 4 mA. While pg is high, a nanoampere string pulls the pass device's n-well about 0.3 V below vstore at ss and 0 C, which lowers the drop at 1 mA; while pg is low the n-well is tied to vstore, which keeps the off leakage low.

```
 antenna 50R   L-section (bench)   pad     core (vstore is the storage node)
 (~)--R--+--Lm--+--Lb--+--rf--> [rectifier] --+------------------+--> vstore --10R-- 1.0 V battery
         |      Cm     Cpad                   |                  |
                |      |                  [limiter]        [divider]--vdiv--+
               vss    vss                                  [reference]-vref-+-[comparator]--pg--> tag PMU
                                                           trim[3:0] ^                     |
                                                                              [loadswitch] +--> vout (tag)
```

## Results

Every figure below comes from extracted netlists: the whole core as drawn, the monitor as drawn in it, or a block's own extraction, each from Magic's capacitance extraction of the layout with the kit's well diodes at the drawn areas (Views, below, says which row uses which). They were made by the whole sign-off run of `make check` on a clean clone of commit eb8c6d0 (`signoff run signoff/meeva.toml`, which writes `build/signoff/meeva/spec/table.md`, and `signoff run signoff/BLOCK.toml` and `signoff/top.toml` for the blocks' and the top's own rows). The worst value over the corners tt, ss_cold and ff_hot is given, and "3 sigma" rows use 30 fixed-seed mismatch samples a corner, while the trimmed row on every sample uses 10.

| Row | Limit | Worst | Where | View and run | Status |
|---|---|---|---|---|---|
| Efficiency at 0 dBm, 1.0 V battery, tt | at least 33% | 28.04% | tt | whole core, sign-off run | out of reach, open |
| Efficiency at 0 dBm, 0.9 to 1.1 V battery, every corner | at least 24% | 25.07% | ss_cold, 0.9 V | whole core, sign-off run | met |
| Charging current at -10 dBm, 1.0 V battery, every corner | at least 2 uA | -0.198 uA | ff_hot | whole core, sign-off run | out of reach, open |
| Input return loss at 0 dBm, every corner | at least 6 dB | 17.0 dB | ss_cold, 1.1 V | whole core, sign-off run | met |
| Storage node at +10 dBm, 1 nF and 1 Mohm, from 1.6 V, every corner | at most 1.95 V | 1.720 V | ss_cold | whole core, sign-off run | met |
| Limiter loop phase margin, 0.1 to 5 mA, every corner | at least 45 deg | 90.0 deg | tt | limiter block, sign-off run | met |
| Power-good rising threshold, untrimmed, 3 sigma, every corner | 0.78 to 1.02 V | 0.807 to 0.992 V | low end at ss_cold | monitor as drawn, sign-off run | met |
| Power-good hysteresis, mean less 3 sigma, every corner | at least 50 mV | 58.7 mV | ss_cold | monitor as drawn, sign-off run | met |
| Power-good rising threshold after a one-point trim at 27 C, 0 to 70 C, every sample | within 30 mV of 0.90 V | 17.3 mV | ff_hot, sample 10 | monitor as drawn, sign-off run | met |
| Reference settling after battery connection, every corner | at most 2 ms | 9.19 ms | ss_cold | whole core, sign-off run | out of reach, open |
| Battery current with no RF, 1.0 V, tt | at most 300 nA | 28.4 nA | tt | whole core, sign-off run | met |
| Model against transistors, efficiency at 0 dBm, 1.0 V battery, every corner | within 3 pp | 0.81 pp | ff_hot | model against the whole core, sign-off run | met |
| Stretch: efficiency at 0 dBm, tt | at least 40% | 28.04% | tt | whole core, sign-off run | missed |
| Stretch: charging current at -15 dBm, tt | at least 0.5 uA | -0.029 uA | tt | whole core, sign-off run | missed |
| Own: share of the 0 dBm charging current still to settle | at most 2% | 0.027% | ff_hot, 0.9 V | whole core, sign-off run | met |
| Own: charging current still to settle at -10 dBm | at most 40 nA | 2.17 nA | ff_hot | whole core, sign-off run | met |
| Own: charging current still to settle at -15 dBm, tt | at most 10 nA | 0.28 nA | tt | whole core, sign-off run | met |
| Own: charging current at -10 dBm above minus the no-RF current | at least -2 nA | +0.3 nA | ss_cold | whole core, sign-off run | met |
| Own: charging current at -15 dBm above minus the no-RF current, tt | at least -2 nA | -0.8 nA | tt | whole core, sign-off run | met |
| Own: core current with no RF, 1.0 V, ff_hot | at most 300 nA | 282.8 nA | ff_hot | whole core, sign-off run | met |
| Own: power-good edges over one slow rise and fall | exactly 2 | 2 | every corner | monitor as drawn, sign-off run | met |
| Own: power-good high after a 0.85 V battery is connected | at most 1 us | 0 us | every corner | whole core, sign-off run | met |
| Own: highest pg below the falling threshold, store rising from 0 V | at most 0.1 V | 0.048 V | ss_cold | whole core, sign-off run | met |
| Own: highest vout below the falling threshold, store rising from 0 V | at most 0.1 V | 0.001 V | ss_cold | whole core, sign-off run | met |
| Own: rising trip on a 50 V/s ramp from 0 V | 0.78 to 1.02 V | 0.998 V | ss_cold | whole core, sign-off run | met |
| Own: rising trip on a 500 V/s ramp from 0 V | 0.78 to 1.02 V | 1.298 V | ss_cold | whole core, sign-off run | missed, open |
| Own: rising edges on each ramp from 0 V, 50 and 500 V/s | exactly 1 | 1 | every corner | whole core, sign-off run | met |
| Own: rising edges after the battery's contact closes again after an outage of 3 ms and of 1 ms | exactly 1 | 1 | every corner | whole core, sign-off run | met |
| Own: store below the falling threshold when pg falls, battery removed, 1 mA from 1 uF | at most 50 mV | 43.2 mV | ss_cold | whole core, sign-off run | met |
| Own: trimmed rising threshold, 3 sigma over 30 samples | at most 30 mV | 27.6 mV | ff_hot | monitor as drawn, sign-off run | met |
| Own: reference peak above its final value at battery connection | at most 1.5 mV | 41.2 mV | tt | whole core, sign-off run | missed, open |
| Own: reference leakage margin, leak for 10 mV over junction leakage at 70 C | at least 10 | 0.0069 | ss_cold | monitor as drawn, sign-off run | missed, open |
| Own: load switch turn-on | at least 0.25 ms | 0.72 ms | ff_hot | load switch block, sign-off run | met |
| Own: load switch drop at 1 mA | at most 50 mV | 45.2 mV | ss_cold | load switch block, sign-off run | met |
| Own: load switch inrush into 1 uF | at most 4 mA | 3.04 mA | ff_hot | load switch block, sign-off run | met |
| Own: load switch off leakage, pg low | at most 0.3 uA | 0.271 uA | ff_hot | load switch block, sign-off run | met |
| Own: storage node at +10 dBm, pull-down at its temperature | at most 1.95 V | 1.715 V | ss_cold | schematic limiter with the resistor's coefficient, other blocks extracted, limiter_temperature sign-off run | met |
| Own: limiter loop phase margin, pull-down at its temperature | at least 45 deg | 90.0 deg | ss_cold | the same | met |
| Own: limiter current at 1.0 V, pull-down at its temperature | at most 0.2 uA | 0.083 uA | ff_hot | the same | met |
| Top: efficiency of the whole extracted harvester at 0 dBm, 1.0 V, tt | at least 26% | 28.04% | tt | whole core, top sign-off run | met |
| Top: share of that run's charging current still to settle | at most 2% | 0.003% | tt | whole core, top sign-off run | met |
| Block: rectifier alone at the matched 0.87 V amplitude | at least 26% | 27.9% | ss_cold, 0.9 V | rectifier block, rectifier sign-off run | met |
| Block: comparator hysteresis at vdiv | at least 8.3 mV | 11.6 mV | ss_cold | comparator block, comparator sign-off run | met |
| Block: largest trim step, referred to vstore | at most 30 mV | 29.09 mV | ff_hot | reference block, reference sign-off run | met |
| Block: trim range at 27 C, referred to vstore | at least 240 mV | 241.6 mV | ff_hot | reference block, reference sign-off run | met |
| Block: divider ratio error against 6 | at most 1% | 0.37% | ss_cold, 0.9 V | divider block, divider sign-off run | met |
| Block: limiter current at 1.0 V | at most 0.2 uA | 0.095 uA | ff_hot | limiter block, limiter sign-off run | met |
| Block: load switch drop at 1 mA | at most 50 mV | 45.2 mV | ss_cold | load switch block, loadswitch sign-off run | met |

The open rows, with their reasons, are listed in `signoff/pending`, which CI prints. Three locked rows carry out_of_reach, each with three recorded attempts under `doc/attempts/`, and the sign-off prints them as unmet with their figures. eff_0dbm_typ: a two-stage rectifier converts at about 1.04 (Vo/2N)/Va, and its input Q caps the chain near 28% at tt whatever the width (Design sweep, below). icharge_m10dbm: the network matched at 0 dBm leaves the rectifier near 0.49 V at -10 dBm, below conduction, and no L-section at this width gives it more than about 0.61 V (Sensitivity, below). ref_startup: the reference runs on a few pA at ss and 0 C, which also sets its leakage margin and the 500 V/s ramp case, where pg rises late (below). The monitor benches lower gmin to 1e-15 S, and say why: the default 1 pS on every junction moves the rising trip by 640 mV at ss_cold and 76 mV at tt (refleak bench). The load switch's forward-biased n-well injects into the substrate through a vertical pnp that the kit's MOSFET model leaves out, estimated at 20 to 35 nA at ff_hot and not simulated.

### Views

Every row is judged on extracted netlists, in one of four views:

- The whole core as drawn, the flat extraction of the top cell `meeva` with the wiring between the blocks, inside the wrapper `blocks/harvester.spice` with the well junctions: every row of `signoff/meeva.toml` whose bench runs the harvester (harvest, clamp, idle, pgramp, pgfall, pgrate, reconnect and startup), the whole-core harvest run and the start-up hold of the model bench, and the row of `signoff/top.toml`.
- The monitor as drawn in the core, the flat extraction of the cell `meeva_monitor`, inside the wrapper `blocks/monitor.spice` with the same well junctions: the rows of the pg, pgtrim and refleak benches. `make layout` draws this cell from the top cell's own code with the rectifier, the limiter and rf left out, so the reference, divider, comparator and load switch and every wire among them lie exactly where the core has them. These benches hold the storage node from a source through 10 ohm with no RF, where the rectifier and limiter would only load that source, and the cell's netlist has 521 devices against the core's 664, which cuts the simulation time: the pg deck at tt took 5.1 s of ngspice on the monitor cell against 9.3 s on the whole core (hand reruns of the sign-off's decks, one at a time).
- Each block's own extraction: the limiter's loop (clamp_loop) and the load switch's rows (switch) in `signoff/meeva.toml`, each block's own row in `signoff/BLOCK.toml`, and the model bench's tables (the rectifier alone, the limiter and the monitor's blocks on a battery, the reference's trim), whose runs draw on DC currents and a single block, where the wiring between blocks adds no current.
- The schematic limiter with its resistor's temperature coefficient beside the other blocks' extractions: the rows of `signoff/limiter_temperature.toml` (Limiter resistor over temperature, below).

Moving the harvester's benches from the separately extracted blocks to the whole drawn core moved their figures little, as runs of the same benches on both views show (signoff sim, untrimmed, no mismatch): at ss_cold the rising trip on the 50 V/s ramp went from 0.99786 to 0.99800 V and on the 500 V/s ramp stayed at 1.3067 V; at tt the slow rising trip went from 0.9107 to 0.9111 V, the hysteresis from 87.1 to 87.8 mV, the reference's leakage margin from 0.09047 to 0.09045, and the efficiency at 0 dBm with a 1.0 V battery read 28.04% on both. On the monitor cell the same pg and refleak runs at tt read 0.9107 V, 87.35 mV and 0.09047 (sign-off run of 2a4596a). The mismatch rows move more, because each netlist draws its own values from the same seeds: the trimmed threshold at 3 sigma read 25.8 mV at ss_cold on the separate blocks, 31.67 mV on the whole core (with the trim then aimed at 0.90 V, Power-good monitor in `doc/failures.md`) and 18.7 mV on the monitor cell, where ff_hot was the worst corner at 25.7 mV in the sign-off run of 2a4596a and is at 27.6 mV in that of eb8c6d0, whose netlist draws other samples again.

### Power-good on a falling store, on a battery contact and on fast ramps

When the battery is removed while the tag draws 1 mA from its 1 uF, vstore and vout fall together at about 1 V/ms, and pg must fall before the tag browns out. The pgfall bench opens a bench switch in the battery's path once the monitor has settled, with the tag's 1 kohm and 1 uF on vout, and reads vstore where pg falls. The same deck finds the falling threshold on a 0.5 V/s ramp. A negative lag means that pg fell above that threshold. Figures from the sign-off run of eb8c6d0, whole core as drawn, untrimmed, no mismatch:

| Corner | Battery (V) | vstore falls at (V/ms) | Falling threshold, 0.5 V/s (V) | vstore at pg fall (V) | Lag (mV), at most 50 |
|---|---|---|---|---|---|
| tt | 1.0 | 0.94 | 0.824 | 0.843 | -19.5 |
| ss_cold | 0.9 | 0.84 | 0.819 | 0.776 | 43.2 |
| ff_hot | 1.1 | 1.05 | 0.815 | 0.796 | 18.9 |

Before the fall boost, pg fell 60 us late at ff_hot, 525 us late at tt, and never at ss_cold, where it followed vstore down to 0.02 V (`doc/failures.md`, Power-good monitor). The boost draws current only while the store falls, but its device also conducts a little at rest, which raised the core's no-RF current at ff_hot from 208 to 282.8 nA.

When the battery's contact opens under the tag's load and closes again, the store steps back within nanoseconds. The reconnect bench closes the contact of a 1.0 V battery (a bench switch of 10 ohm on and 1e12 ohm off) from rest, opens it for 3 ms and then for 1 ms with the tag's 1 kohm and 1 uF on vout, which leave the store at about 0.09 V and at 0.25 to 0.35 V, and counts pg's rising edges after each return. Figures from the sign-off run of eb8c6d0, whole core as drawn, untrimmed, no mismatch:

| Corner | pg's first rise after closing from rest (ms) | pg's rise after a return, the earlier of the two (ms) | Rising edges after each return, exactly 1 |
|---|---|---|---|
| tt | 0.217 | 0.236 | 1 |
| ss_cold | 2.630 | 0.765 | 1 |
| ff_hot | 0.0149 | 0.0143 | 1 |

pg rises once both the hold has released and the comparator reads above, and the comparator reads below while vref is still above vdiv. The hold itself releases 0.14 ms after closing from rest at tt, 1.3 ms at ss_cold and 15 us at ff_hot, and 7 to 9 us after the returns at tt and 0.8 to 1.1 ms at ss_cold, because a return lifts vref, which speeds the hold's device (hand runs of the reconnect deck with the inner nodes saved). After the 1 ms outage at ff_hot the store stays at 0.35 V, where the reference keeps its value, and the hold does not arm. The bench gives one edge after each return at ff and 0 C and at ss and 70 C as well (signoff sim).

On a store that charges from 0 V, the rising trip depends on the ramp rate at ss_cold, because the reference and the comparator's bias run on picoamperes and lag the ramp. `make pg-ramp-rate` (outside CI) runs the pgrate bench at ss_cold from 5 to 500 V/s, untrimmed and with no mismatch, on the whole core as drawn (extracted), and takes the trip as the last rising edge of pg, after which pg stays high:

| Ramp (V/s) | Rising trip at ss_cold (V) | First rising edge (V) | Rising edges |
|---|---|---|---|
| 5 | 0.907 | 0.907 | 1 |
| 10 | 0.919 | 0.919 | 1 |
| 20 | 0.943 | 0.943 | 1 |
| 50 | 0.998 | 0.998 | 1 |
| 100 | 1.062 | 1.062 | 1 |
| 200 | 1.148 | 1.148 | 1 |
| 500 | 1.297 | 1.297 | 1 |

![Rising trip against ramp rate at ss_cold](doc/datasheet/pg_ramp_rate.png)

*Rising trip against ramp rate, ss_cold, the whole core as drawn, extracted (`make pg-ramp-rate` on the code of eb8c6d0).*

The trip leaves the 0.78 to 1.02 V window above about 60 V/s at ss_cold, and the 50 V/s row keeps 22 mV of margin. Every ramp gives one rising edge. At 500 V/s the slow reference lags the store and then overshoots to about 0.22 V. The start-up hold, which so fast a ramp arms, releases at about 1.20 V, and pg rises once, at 1.297 V, after vdiv has passed the overshoot (hand run of the pgrate deck with the inner nodes saved). That row stays open with ref_startup. At tt and ff_hot the trip at 500 V/s is 0.997 and 0.941 V (pgramp bench, signoff sim).

### Low-power figures

Below conduction the pump nodes are held by subthreshold currents on 11.6 pF, so they settle over tens of microseconds, far longer than any transient that CI can run. The harvest bench therefore finds their steady levels first, by a zero-drift search in the same deck (`benches/pump_search.spice`): runs of 64 RF periods from trial levels, each node's drift taken from its mean over two windows, and Newton steps with Broyden updates until the net current into every pump node is under 2 nA plus 0.01% of the battery current. The whole core then runs from those levels for 8 periods of start-up and three windows of 100 periods. Settling at -10 and -15 dBm is judged in nanoamperes against 2% of the row's limit, as the larger of the three windows' estimate and the search's last pump current, and the charging current must not lie below minus the same deck's battery current with no RF by more than the 2 nA resolution of a 100-period mean. The search stopped after 4 to 6 runs in every harvest run of the sign-off but one: at tt and -10 dBm it used up its 12 runs and took its best point, with 5.0 nA still to settle against the row's 40 nA. Of the model bench's 99 rectifier-alone points, one (ss_cold, 1.0 V, Va 0.86 V) used up its 12 runs and took its best point, with 20 nA of net pump current against 106 uA of charging current. The decks set reltol to 1e-4, because at the default 1e-3 the integration error alone moved the -10 dBm battery current at tt by 9 to 21 nA (`doc/failures.md`, Low-power charging current from a transient).

The settled charging current at -10 dBm is -0.015, -0.008 and -0.205 uA at tt, ss_cold and ff_hot, against -0.028, -0.009 and -0.283 uA of battery current with no RF (sign-off run, extracted): the rectifier adds 13, 1 and 78 nA of rectified current to the reverse leakage. The model gives -0.0078, -0.0058 and -0.143 uA at the same points, from the tables of the same run, because it interpolates the rectifier's steep current between its operating point with no RF and its 0.5 V point, while the network gives only 0.48 to 0.50 V.

### Limiter resistor over temperature

The limiter's 15 Mohm pull-down is the kit's res_xhigh_po, whose body ngspice simulates as a behavioural resistor, so the model card's temperature coefficients are dropped: a hand run of the kit's device gives 14.75 Mohm at 0, 27 and 70 C alike. The extracted limiter that every core row uses lacks the coefficient too. The configuration `signoff/limiter_temperature.toml` bounds it: the limiter's clamp, loop and leakage rows run on the schematic limiter with the resistor's length scaled by the kit's body coefficient (tc1 = -1.47e-3 - 5e-7 times the sheet resistance, tc2 = 2.7e-6, about 25 C) at each corner, beside the other blocks' extractions. `make limiter-temperature` writes those netlists with `meeva/resistor_tc.py`, which reads the coefficients from the kit and is tested against hand-worked values. The pull-down is 6.7% higher at ss_cold (0 C, high sheet resistance) and 9.9% lower at ff_hot (70 C, low sheet resistance) than ngspice simulates. With it, the clamp reads 1.715 V at ss_cold and 1.468 V at ff_hot, against 1.718 and 1.462 V on the same schematic limiter without it (signoff sim) and 1.720 and 1.460 V on the extracted limiter (sign-off run). The loop's phase margin stays at 90.0 deg, and the leakage at 1.0 V is 0.083 uA at ff_hot against 0.092 uA without the coefficient (signoff sim of the limiter's configuration on its schematic). The binding ends move the safe way: the clamp at ss_cold and the leakage at ff_hot. The clamp at ff_hot rises by 7 mV and keeps 0.48 V of margin.

## Model and datasheet

`model/meeva.sv` is a real-number SystemVerilog model for the tag's top-level simulations, and [the datasheet](doc/datasheet.md) gives its ports, its tables, every row with its worst figure, and the main curves. The model tabulates the rectifier alone against its input amplitude and the storage voltage, and solves the L-section, bond wire and pad for the amplitude that each available power gives, because a table against available power would interpolate across the efficiency peak at 0 dBm. The model bench (`model` in `signoff/meeva.toml`) makes the tables at each corner on the extracted blocks, runs the whole core once at 0 dBm and 1.0 V, and prints the model's error in efficiency. Each rectifier-alone point, like the harvest bench, starts from the zero-drift levels of its pump nodes, and then measures over three windows of 30 periods. The bench takes 11.5 CPU minutes at tt, 6.0 minutes with its two ngspice runs at a time (signoff sim at tt on commit 2a4596a, model_agreement 0.484 pp). `make model` runs the model's self-checking testbench in Icarus on the tables of tt kept in `model/tables/tt`.

The model covers the storage voltage from the power-on level to the clamp: the rectifier's rows at 0.5, 1.0, 1.4 and 1.8 V, read between rows at Va shifted by a quarter of the difference in storage voltage (a two-stage Dickson), and the limiter's DC current from 0.5 to 2.1 V (`benches/model/limiter_iv.sp`). The rows cost no more than the three rows 0.1 V apart that they replace: the model bench took 11.5 CPU minutes at tt on both (signoff sim), and model_agreement read 0.484 pp at tt on both. `make model-clamp` (outside CI) compares the model's clamp with the transistors' at every corner, each on its own corner's tables, with the battery replaced by 1 nF and 1 Mohm from 1.6 V at +10 dBm:

| Corner | Transistors (V) | Model (V) | Model less transistors (mV), within 50 |
|---|---|---|---|
| tt | 1.6095 | 1.6035 | -6.0 |
| ss_cold | 1.7199 | 1.7163 | -3.6 |
| ff_hot | 1.4595 | 1.4526 | -6.9 |

*`make model-clamp` on the code committed with this table: the clamp bench on the whole core as drawn, extracted, and the model on tables that the model bench made at the same corner; Va at the clamp is 1.23 to 1.36 V, inside the tables.*

The model solves each operating point by regula falsi (with the Illinois halving of a stale end) from a bracket around an estimate read from a grid of solutions over available power and storage voltage, made at the first solve; the estimate depends on the inputs alone, so the same inputs give the same outputs whatever came before. The network's impedances are worked out in one pass and the table's slopes once, when it is read. `make model-speed` takes the CPU time of a fixed sweep in Icarus (0.37 dB steps from -20 to +10 dBm at five storage voltages from 0.912 to 1.076 V, 30500 input changes) against a run of no steps. One operating point took 10.5 ms (95 a second, 3050 steps on the tables of tt before the storage range) with the earlier solver, 40 bisections over network functions that recomputed every impedance each time; 0.41 to 0.44 ms with regula falsi from the whole span (commit 2a4596a, about ten evaluations of table and network a point); and now 0.17 to 0.20 ms (about 5500 a second, four evaluations a point, the tables of tt), with the grid taking about half a second at the first solve. Each evaluation costs about 30 us of Icarus. That is still above the 0.1 ms that a tag's own simulation at 1 us steps needs, an open item in `signoff/pending` (model_speed). A tag's own testbench, `model/meeva_tag_tb.sv`, runs in `make model` on the tables of tt (Model, in the datasheet).

The planted fault for the model, `tests/faults/core_limiter_on_rf.patch`, ties the limiter to rf in the core's netlist. The rectifier-alone tables cannot see it, so the whole core falls about 20 points below the model (18.9 to 22.2 pp at the three corners in the sign-off run of eb8c6d0) and model_agreement fails.

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| rf | input | RF | Pad node, fed from the antenna through the L-section and a 1 nH bond wire |
| vstore | supply | battery | Storage node, the battery's positive terminal |
| vss | supply | ground | Substrate and ground |
| vout | output | vstore | Switched supply to the tag, on while pg is high |
| pg | output | vstore | Power good, high while vstore is above the rising threshold, with hysteresis |
| trim3 to trim0 | input | static | Reference trim code, each pin tied to vstore or vss; code 0101 is untrimmed |

## Key parameters

Figures at the corners of the specification (tt: 1.0 V, 27 C; ss_cold: ss, 0.9 V, 0 C, high R and C; ff_hot: ff, 1.1 V, 70 C, low R and C). The result table above names the view and the run.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Frequency | | 915 | | MHz |
| Antenna resistance | | 50 | | ohm |
| Battery voltage | 0.9 | 1.0 | 1.1 | V |
| Battery series resistance | | 10 | | ohm |
| Temperature | 0 | | 70 | C |
| Available power for the efficiency rows | | 0 | | dBm |
| Storage node, +10 dBm, 1 nF and 1 Mohm in place of the battery | | | 1.95 | V |
| Power-good rising threshold, untrimmed | 0.78 | 0.90 | 1.02 | V |
| Power-good hysteresis | 50 | | | mV |
| Power-good trim range at 27 C, referred to vstore | -120 | | +120 | mV |
| Power-good trim step, referred to vstore | | | 30 | mV |
| Storage node below the falling threshold when pg falls, store falling at 1 V/ms | | | 50 | mV |
| Battery current with no RF, tt | | | 300 | nA |
| Pump devices (nfet_01v8_lvt), W / L | | 144 / 0.35 | | um |
| Pump capacitors, four 38 um MIM tiles | | 11.6 | | pF |
| L-section, series inductor (Q 35) | | 21.5 | | nH |
| L-section, shunt capacitor (Q 200) | | 0.015 | | pF |
| Bond wire and pad | | 1 / 200 | | nH / fF |
| Load switch (pfet_01v8_lvt), W / L | | 2100 / 2 | | um |

## Layout

The core is drawn by one script, `layout/meeva_layout.py`, which `make layout` runs with the klayout module of `$PYTHON_EXE` and which writes `build/gds/{cell}.gds` for each of the six leaf blocks and `build/gds/meeva.gds` for the whole core, the top cell that places and wires them. It draws every device from the kit's layers with a few helpers of its own (a fingered MOS with its contacts and gate bar, tap strips and rings, an isolated p-well with its deep n-well and n-well ring, a MIM tile and a poly resistor meander), and it places and wires each block by hand. The GDS is built by CI before the sign-off and never committed. `make layout-plot` redraws the picture below from the built GDS.

| Block | Size (um) | Area (um2) | Matching and placement |
|---|---|---|---|
| rectifier | 166.6 x 191.6 | 31928 | four pump devices of 24 fingers of 6 um, one orientation, mirrored about the RF feed so that n1 and n3 see the same wiring; devices 2, 3 and 4 in their own p-wells and deep n-wells; pump tiles as two 2 x 2 blocks of 38 um, storage and output tiles on one shared bottom plate on vss; a p+ ring on vss and an n-well collector ring on vstore around the block |
| comparator | 117.1 x 230.2 | 26960 | input pair and hysteresis unit in two flipped rows with dummies at both ends, in one n-well on tail; mirror BAAB; tail, bias and pull-up units interdigitated; pg and vref run between vss tracks; the start-up hold's sink and detector in a row of their own; the hold's 10 um MIM beside the 4 um sense MIM, and the fall boost's 85 um MIM and the 8 um vdiv MIM below, bottom plates on vstore |
| reference | 52.5 x 36.7 | 1925 | the 174 units and a centre dummy in a 7 x 25 array, the base and each trim segment point-symmetric about the array centre and spread by `design/trim_segments.py`, a ring of dummies; the upper device in its own p-well and deep n-well on vref, with its columns on li |
| divider | 87.4 x 19.0 | 1658 | six devices in a row, each in its own p-well, in one deep n-well on vstore, dummies in the end wells |
| limiter | 105.1 x 44.3 | 4658 | 30 shunt fingers in one row, the 2000 um xhigh_po resistor as 57 legs, the 40 um MIM beside the gate node, the sense device in its own n-well |
| loadswitch | 95.1 x 92.2 | 8770 | the 2100 um pass device as five rows of 28 fingers of 15 um in one n-well on well, the 70 um Miller MIM over them |

The six blocks take 75899 um2 together. The whole core's bounding box is 405.6 x 282.7 um, 114660 um2, 76% of the 0.15 mm2 budget, as `make layout` prints.

### The whole core

The top cell `meeva` places the six blocks and wires them by hand, with no router (`draw_top` in the layout script, and the picture below). The floorplan follows the substrate plan. The rectifier sits at the rf side, inside its p+ ring on vss and its n-well collector ring on vstore. The limiter (above) and the load switch (below) sit next to it on the vstore trunk. The comparator stands beyond them, with the divider and the reference over its input end, the reference in the corner farthest from the rectifier, about 185 um beyond its collector ring.

- rf runs straight up from the middle of the rectifier's feed bar to its pin, 4 um of met4 on the axis that the two pump columns are mirrored about, so both columns see the same path.
- vstore: a met4 trunk widens the rectifier's output bus to 8.9 um from device 4's source to the block's edge, then runs 14 um wide between the load switch's top bar (a via stack every 5 um) and the limiter's storage bus (via3 rows every 4 um) to a feed that rises to the monitor. From device 4's source to the trunk's end it is 17.6 squares of met4, 0.83 ohm at the kit's 47 mohm a square, which `make layout` prints. At the 5 mA that the limiter is sized for that drops 4 mV, and the tag's 1 mA drops under 1 mV.
- vss: met4 straps over the rectifier's substrate ring above and below the trunk, joined under it on met3, a bus over the limiter to a strap on its shunt's source bus, and a rail along the bottom edge to the load switch's driver ties and the comparator's vss spine. The monitor's blocks tie to the comparator's vss spine and to the substrate.
- vref and vdiv leave the comparator's input spines at its top edge, which already run beside vss. vref rises 5 um and turns into the foot of the reference's vref column, about 22 um of met3 in all. vdiv runs about 60 um, most of it on met2 under a vss strip of met4, to the tap of the divider, which is turned round so that its tap faces the comparator. Neither crosses rf or any pump wiring.
- pg runs from the comparator's output spine over the channel, down the gap beside the limiter and into the load switch's driver, and on to the bottom edge.
- Pins, each labelled on metal in the top cell: rf (met4, above the rectifier), vstore (met4, on the feed beside the limiter), vout (met3) and pg (met2) on the bottom edge, vss (met4) on the bottom rail, and trim3 to trim0 (met2) on the reference's right edge, which is the core's.

`signoff/top.toml`, of kind analog, signs the whole core: DRC in both decks and LVS of the whole against `blocks/meeva.spice`, the top's schematic, which holds only the six blocks and the nets between them. Its one row runs the harvest bench on the whole core's extraction at 0 dBm, tt, with a 1.0 V battery: at least 26%. A planted fault guards the top's wiring: `tests/faults/top_limiter_off_trunk.patch` drops the via3 rows between the limiter's storage bus and the trunk that lies over it, a slip that leaves the limiter clamping nothing, and LVS finds the limiter's vstore apart from the core's.

`make wiring-cap` (part of `make check`) extracts the whole core and each block with `signoff extract`, and `meeva/wiring.py` prints the wiring's capacitance on the nets between blocks: the net's capacitance in the whole core less that in each block that has it as a port. In the clean-clone run of eb8c6d0 it printed 3.09 fF on vref, 5.75 fF on vdiv and 36.30 fF on pg (extracted).

Each block has its own configuration of kind analog, `signoff/BLOCK.toml`, with DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and Netgen, capacitance extraction, and one row on that block alone (two for the reference):

| Block | Own row | Limit | Bench |
|---|---|---|---|
| rectifier | efficiency at the matched 0 dBm amplitude, 0.87 V | at least 26% | `benches/rectifier_va.sp` |
| comparator | hysteresis at vdiv | at least 8.3 mV | `benches/comparator_trip.sp` |
| reference | largest trim step, referred to vstore, and the trim range at 27 C | at most 30 mV, at least 240 mV | `benches/reference_trim.sp` |
| divider | ratio error against 6 | at most 1% | `benches/divider_ratio.sp` |
| limiter | current at 1.0 V | at most 0.2 uA | `benches/limiter_leak.sp` |
| loadswitch | drop at 1 mA | at most 50 mV | `benches/switch.sp` |

`signoff/meeva.toml` gives every block and the whole core (`meeva`) their layout keys with parasitics "c". signoff hands a deck the extraction of the cell that it instantiates, and the whole core's extraction is flat, so a bench of the whole harvester gets the core as drawn, wiring included, while a bench of one block gets that block's own extraction (Views, below). Two more planted faults guard the blocks' drawing: the divider's configuration applies `tests/faults/divider_merged_wells.patch`, which leaves out the n-well strips between the divider's p-wells, and the limiter's applies `tests/faults/limiter_sense_bulk.patch`, a bulk slip in the schematic. LVS catches both.

Magic extracts the MOS devices with their drain and source areas, the MIMs with their met3 bottom plates, and the wiring. It extracts no junction diode, and it counts every well as a linear area capacitance of 120 aF/um2 (deep n-well to substrate, p-well over deep n-well, n-well). The simulation wrapper `blocks/harvester.spice`, which the benches instantiate around the core, therefore keeps the kit's well diodes at the drawn areas (`blocks/wells.spice`, one subcircuit a block, which `make layout` prints the areas for), reached by the core's inner nets as the schematic names them, and it cancels Magic's linear part over the same areas with a negative capacitor, so that each junction is counted once and with its bias. `tests/test_wells.py` checks every diode and cancelled area against the figures that the layout script prints. The small n-wells on vstore and the comparator's n-well on tail have no kit diode and keep Magic's linear capacitance alone. Because the cancellations meet Magic's capacitance only in the extracted view, a run with `--schematic` counts the wells wrongly and is not used for figures.

At +10 dBm the pump nodes swing below the substrate at their negative peaks, and the deep n-well junctions of devices 2 and 4 conduct forward, with peaks (iwell_fwd_max_ua of the clamp bench) of 2.09 mA at ss_cold, 2.78 mA at tt and 4.35 mA at ff_hot in the sign-off run of eb8c6d0 on the whole core as drawn (2.08, 2.82 and 4.31 mA on the separately extracted blocks, sign-off runs of c432d27 and f60cc4d) (1.80 to 4.05 mA in the earlier runs of 2 us at a 20 ps step, whose windows began at 1 us). They inject electrons into the substrate beside a reference that runs on picoamperes. The rectifier is therefore ringed by a p+ ring on vss, which returns the hole current, and by an n-well collector ring on vstore outside it, which collects the electrons that diffuse outward. The monitor's blocks are placed beyond the collector ring, with the limiter and the load switch between the rectifier and the reference. The substrate current is not simulated, because the kit's models have no substrate network.

![The core as drawn](doc/layout.png)

*The whole core as drawn, each block framed and named (`make layout-plot` from `make layout`).*

## Design sweep

`make design` runs `design/sweep.py` on the rectifier alone (schematic, with the core's well diodes, and the pump tiles' bottom plates and the pad wire load estimated in `design/schematic_loads.spice`) and writes `design/results.md` and the plot below. Va is swept from 0.3 to 1.0 V in 50 mV steps for lengths of 0.15, 0.25, 0.35 and 0.5 um at W = 144 um. For the best length it then finds, for widths of 96, 144 and 288 um and pump tiles of 34, 38 and 46 um, the Va at which a network matched to the rectifier delivers what the rectifier takes.

The rectifier's own input Q, omega C_in R_in with the pad and wire load left out, does not depend on the width: the devices' conductance and capacitance both scale with it, and so do the pump tiles, which carry the stage current. The width therefore only sets R_in, and the chain's efficiency at each Va is fixed once a network is matched to it. The sweep prints, for each Va, the rectifier's Q and the chain at the width that matches it (L = 0.35 um, tt, from `design/results.md`):

| Va (V) | Rectifier alone (%) | Rectifier Q | R_match (ohm) | Width that matches (um) | Network (%) | Chain (%) |
|---|---|---|---|---|---|---|
| 0.75 | 34.0 | 15.9 | 401 | 1372 | 70.1 | 23.8 |
| 0.80 | 32.9 | 6.5 | 404 | 550 | 79.2 | 26.1 |
| 0.85 | 31.5 | 3.2 | 431 | 250 | 83.9 | 26.4 |
| 0.90 | 30.1 | 1.9 | 436 | 141 | 92.8 | 27.9 |
| 0.95 | 28.8 | 1.3 | 491 | 82 | 92.0 | 26.5 |
| 1.00 | 27.7 | 1.0 | 548 | 52 | 91.3 | 25.3 |

The chain peaks near 28% at tt whatever the width, where the rectifier's Q falls below the L-section's own Q (about 2.8) and a series inductor and small shunt capacitor match it. At a lower Va the rectifier converts better but its Q rises steeply, and a shunt inductor with Q 35 must resonate the excess away. 33% would need a rectifier above 35.5% at a Q under about 2.5, which this device does not reach, so eff_0dbm_typ is out of reach (`doc/failures.md`). Only a lower threshold or less capacitance per unit of conductance would move the ceiling, and the specification fixes the device.

| Figure | Value |
|---|---|
| Length, width, pump tile | 0.35 um, 144 um, 38 um (four tiles, about 11.6 pF a pump capacitor) |
| Va_opt | 0.897 V |
| R_req (first-harmonic input resistance at Va_opt) | 441 ohm |
| C_in at Va_opt, with wells, bottom plates and wire load | 0.834 pF |
| Rectifier efficiency at Va_opt | 30.2% |
| L-section (closed form) | series 23.39 nH, shunt 0.072 pF, network efficiency 92.8% |
| Estimate, rectifier times network | 28.0% |
| Threshold (constant current, 100 nA x W/L, bulk on gate) | 0.397 V |
| Closed form, moderate-inversion maximum at that threshold | 38.7% |
| Closed form, strong inversion at Va_opt | 29.0% |

The network in the benches, 21.5 nH and 0.015 pF, was then chosen on the harvest bench at ss_cold with a 0.9 V battery, where eff_0dbm is tightest, from a grid of 20 to 22 nH, 0.005 to 0.08 pF, widths of 132 to 156 um and tiles of 34 to 46 um around the closed form. The grid spans under 0.6 pp, so the design sits on a plateau (`doc/failures.md`, MIM bottom plates). The closed-form maximum of the reference paper's Section IV assumes no input capacitance, so it lies well above what a network with inductor Q 35 can deliver.

![Rectifier efficiency and input resistance against Va](doc/design_sweep.png)

*Rectifier alone, tt, 1.0 V battery, schematic (`make design`). The dotted line is the chosen Va_opt.*

## Sensitivity

The network matched at 0 dBm gives the rectifier only about 0.5 V at -10 dBm, below conduction, so the charging current there is the core's reverse leakage with a few nanoamperes of rectified current on top. `make sensitivity` runs `design/sensitivity.py`, which sizes the width and the network for higher transformations and runs the whole harvester at 0 dBm (ss_cold, 0.9 V) and at -10 dBm (every corner, 1.0 V) from the same sizes, each run from its zero-drift pump levels. Its rectifier is the schematic at the sized width with the estimated loads, in a copy of the project whose other blocks stay extracted. It writes `design/sensitivity.md`, whose figures below come from its last run:

| R_t (ohm) | W (um) | series (nH) | shunt (pF) | Va at 0 dBm (V) | eff_0dbm ss_cold 0.9 V (%) | -10 dBm tt (uA) | -10 dBm ss_cold (uA) | -10 dBm ff_hot (uA) | still to settle at -10 dBm, worst (nA) |
|---|---|---|---|---|---|---|---|---|---|
| today's design, near 450 | 144 | 21.50 | 0.015 | as designed | 25.1 | -0.0209 | -0.00747 | -0.178 | 5.71 |
| 600 | 36 | 28.19 | 0.343 | 1.045 | 20.5 | 0.323 | 0.0386 | 1.28 | 2.65 |
| 900 | 12 | 35.17 | 0.256 | 1.267 | 17.2 | 1.26 | 0.115 | 4.41 | 1.92 |

A higher transformation raises the -10 dBm amplitude but drives the rectifier deep into its low-efficiency range at 0 dBm, and at 900 ohm the pump nodes swing far enough below ground that their substrate junctions conduct forward. No single fixed network meets both binding rows with two stages: 600 ohm already costs eff_0dbm 4.6 pp and leaves ss_cold at 0.04 uA. The design keeps the 0 dBm match, and icharge_m10dbm carries out_of_reach with these three attempts (`doc/attempts/`). A stage-count option is the route to lower power and is later work.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges (ss at 0 C with a 0.9 V battery, ff at 70 C with a 0.9 V battery, ss transistors with low R and C, ff transistors with high R and C) and writes `doc/crossings.md`. Its recorded run was made on the schematic before the layout, and a new run uses the extracted blocks. Every block works at every crossing, and eff_0dbm holds at 25.0% at both slow crossings. The only rows missed there, ref_startup at ss (5.6 ms) and the reference's kick above its final value (63 to 99 mV), miss at the specification's corners too and stand in `signoff/pending`.

## Files

| What | Where |
|---|---|
| Leaf blocks, one subcircuit a file, the LVS schematics | `blocks/rectifier.spice`, `blocks/limiter.spice`, `blocks/reference.spice`, `blocks/divider.spice`, `blocks/comparator.spice`, `blocks/loadswitch.spice` |
| The whole core, the top's LVS schematic of the six blocks, and the simulation wrapper with the well junctions that the benches instantiate | `blocks/meeva.spice`, `blocks/harvester.spice` |
| The monitor as drawn in the core (the core's drawing less the rectifier, limiter and rf), its LVS schematic and its simulation wrapper, which the pg, pgtrim and refleak benches instantiate | `blocks/meeva_monitor.spice`, `blocks/monitor.spice` |
| Well junctions at the drawn areas, one subcircuit a block, and the kit's diodes less their picoohm series resistance for nanoampere nodes, the deep n-well one with a continuous forward charge for the pump nodes | `blocks/wells.spice` |
| Layout script and the picture of the core | `layout/meeva_layout.py`, `layout/plot_layout.py`, `doc/layout.png` |
| Each drawn block's configuration, and the whole core's | `signoff/rectifier.toml`, `signoff/comparator.toml`, `signoff/reference.toml`, `signoff/divider.toml`, `signoff/limiter.toml`, `signoff/loadswitch.toml`, `signoff/top.toml` |
| Wiring capacitance between the blocks, from the extractions | `meeva/wiring.py` (`make wiring-cap`) |
| Planted faults | `tests/faults/` |
| Antenna, L-section and pad model | `benches/rfsource.spice` |
| Testbenches, and the zero-drift search of the pump levels that the harvest and rectifier-alone decks include | `benches/*.sp`, `benches/pump_search.spice` |
| Measurement library and the harvest and leakage post-processing | `meeva/` |
| Design sweep, sensitivity attempts and crossings (outside CI) | `design/sweep.py`, `design/sensitivity.py`, `design/crossings.py`, `design/crossings.toml` and the schematic loads that stand in for the rectifier's extraction, `design/schematic_loads.spice`; results in `design/results.md`, `design/sensitivity.md` and `doc/crossings.md` |
| Sign-off configuration and open items | `signoff/meeva.toml`, `signoff/pending` |
| Trim segment search, which writes the reference's unit-cell lines and its array (outside CI) | `design/trim_segments.py` |
| Rising trip against ramp rate, the reader of `make pg-ramp-rate` | `meeva/ramprate.py` |
| The limiter's rows with the pull-down's temperature coefficient, and the script that writes its netlists | `signoff/limiter_temperature.toml`, `meeva/resistor_tc.py` |
| Records of the three attempts at each row out of reach | `doc/attempts/` |
| Design review and failures | `doc/design_review.rst`, `doc/failures.md` |
| Real-number model, its testbench, a tag's own testbench and the tables of tt | `model/meeva.sv`, `model/meeva_tb.sv`, `model/meeva_tag_tb.sv`, `model/meeva_eval.sv`, `model/tables/tt/` |
| The model's clamp against the transistors' (`make model-clamp`, outside CI) | `model/meeva_clamp_tb.sv`, `meeva/modelclamp.py` |
| Model speed benchmark (`make model-speed`, outside CI) | `model/meeva_speed.sv`, `meeva/modelspeed.py` |
| Model bench and its block decks | `meeva/modelbench.py`, `benches/model/` |
| Datasheet, its curves and their script | `doc/datasheet.md`, `doc/datasheet/`, `meeva/datasheet.py` |
| Tests | `tests/` |

## Running it

You need ngspice, Magic, Netgen, KLayout and Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pip, a Python with the klayout module in `$PYTHON_EXE` for the layout script, and `signoff`, the project's sign-off command, which must be installed on the machine. The Makefile installs the Python packages that it needs (pytest, NumPy, Matplotlib) before it runs anything, and it draws the blocks into `build/gds` (`make layout`) before any simulation, which runs on their extracted netlists. The sign-off's last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the harvester at 0 dBm, tt, with a 1.0 V battery. It prints the efficiency, the charging current and the return loss:

```
make harvest
```

Run the tests, the model's testbench, the whole sign-off (each block's own configuration, then the core) and the list of open items, as CI does:

```
make check
```

On a clean clone with 8 cores and an empty HOME, `time .ci/run` on commit eb8c6d0 (the start-up hold without a latch and the reconnect bench, whose three runs took 2.8 minutes summed) took 25.0 minutes (1501 s) of wall time and 162.5 CPU minutes (160.2 user and 2.4 system) and ended in SIGNOFF OPEN with every failing item in `signoff/pending`; on 2 cores that is about 81 minutes, inside CI's 120 and under the budget of 180 CPU minutes. A second clean-clone run, of 22606f4 (the documents of that run), took 22.1 minutes (1329 s) and 144.9 CPU minutes (142.6 user and 2.3 system) with the same verdicts; the machine's speed varies between runs. On commit 2a4596a the same command took 28.9 minutes (1734 s) of wall time and 173.2 CPU minutes (170.9 user and 2.3 system), drawing and extraction included, and ended in SIGNOFF OPEN with every failing item in `signoff/pending`. On a machine with 2 cores that is about 87 minutes of simulation, inside CI's 120 and under the budget of 180 CPU minutes, with little room: the next addition to CI has to pay for itself. A later clean-clone run, of commit 7e481c3 (the model's storage range, its faster solver and a tag's own testbench in `make model`, with the model bench's table runs at the same cost), took 24.8 minutes (1487 s) and 157.9 CPU minutes (155.6 user and 2.3 system) and ended in SIGNOFF OPEN with the same seven failing rows, all in `signoff/pending`, and the same model_agreement (0.484, 0.192 and 0.809 pp); the machine's speed varies by 15 to 20% between runs. The run before it, of 9a42e19, where every harvester bench ran the whole core, took 31.5 minutes and 194.6 CPU minutes, over the budget (`doc/failures.md`, CI time, says what brought it back). Earlier clean-clone runs of the separately extracted blocks took 127.5 to 165.0 CPU minutes (commits c432d27 to 36f3ce6) on the same machine, whose speed varies by 15 to 20% between runs. In the run of 2a4596a the blocks' seven configurations and the limiter's temperature rows ran side by side, the core's rows took 18 minutes (1090 s) and the model's fault 7 minutes (405 s). The slowest single ngspice deck was the harvest bench at ff_hot, 0 dBm, with a 0.9 V battery, 376 s under full load. The table gives each bench's ngspice runs and their summed run time in that run (from the first to the last file written in each run folder), one thread a run. The sum exceeds the CPU time, because the model bench runs two ngspice runs inside each of signoff's workers and the 8 cores were oversubscribed.

| Bench | Configuration | Runs | Summed run time (min) |
|---|---|---|---|
| harvest | meeva | 13 | 57.2 |
| model (rectifier tables, monitor runs and one whole-core harvest a corner) | meeva | 129 | 40.9 |
| model under the planted fault | meeva | 129 | 36.0 |
| pgtrim (30 samples a corner, monitor cell) | meeva | 90 | 20.0 |
| clamp | meeva | 3 | 13.2 |
| pg (monitor cell) | meeva | 93 | 10.1 |
| clamp | limiter_temperature | 2 | 5.6 |
| rectifier_va | rectifier | 9 | 5.1 |
| refleak (monitor cell) | meeva | 3 | 4.5 |
| harvest | top | 1 | 3.0 |
| pgramp, pgfall, startup, switch, idle, clamp_loop | meeva | 17 | 6.6 |
| the other blocks' benches and the limiter's loop and leakage | comparator, reference, divider, limiter, loadswitch, limiter_temperature | 25 | 3.0 |
| all | | 514 | 205.2 |

Three targets run outside CI and rewrite their results: `make design` (the design sweep, about 15 minutes on 8 cores), `make sensitivity` (the -10 dBm attempts, about 15 minutes) and `make crossings` (about 10 minutes). `make model-tables` remakes the model's tables of tt (about 7 minutes), `make model-clamp` compares the model's clamp with the transistors' at the three corners (about 8 minutes on 8 cores), `make model-speed` times the model in Icarus (about 20 s), `make limiter-temperature` writes the limiter's netlists with the pull-down's temperature coefficient (seconds, and part of `make signoff`), `make pg-temperature` runs the power-good sweep from 0 to 70 C at each process corner (about 2 minutes), `make pg-ramp-rate` runs the rising trip against ramp rate at ss_cold and redraws its curve (under a minute), and `make datasheet` redraws the datasheet's curves and rows from the last sign-off and pg-temperature runs.
