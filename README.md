# meeva

meeva is a 915 MHz RF energy-harvesting front end for a battery-less sensor tag, on SKY130. RF power from a 50 ohm antenna passes an off-chip L-section, a bond wire and the pad into a two-stage Dickson rectifier, which charges a 1.0 V storage battery (valid from 0.9 to 1.1 V) behind 10 ohm. A shunt limiter holds the storage node below 1.95 V when the battery is replaced by a small capacitor at high power. A nanowatt power-good monitor compares a divided storage voltage with a two-transistor reference and drives a load switch that hands the storage node to the tag.

## How it works

The rectifier has four diode-connected nfet_01v8_lvt devices and MIM pump capacitors. Each device's bulk is tied to its gate and drain, so the source junction is forward biased while the device conducts and its threshold drops. Devices 2 to 4 sit in isolated p-wells inside deep n-wells. Devices 2 and 4 each have their own deep n-well tied to their p-well, so that only the low-capacitance deep n-well to substrate junction loads their pump node, and device 4's p-well, which peaks near 3/4 vstore + Va, never forward-biases a junction to vstore. Device 3's p-well barely swings and shares a deep n-well on vstore.

The rectifier is sized by the non-iterative method of *A Non-Iterative Method for Design of Radio Frequency Energy Harvesters* (Izad et al., IEEE TCAS-I, 2024), Section II-B. The rectifier alone is swept against its input amplitude Va, and its first-harmonic input resistance and capacitance give the L-section in closed form (the same paper, Section III). The efficiency of a battery-loaded two-stage Dickson falls as 1.04 (Vo/2N)/Va, while its input capacitance, set mostly by overlap and junctions, rises with the width that a low Va needs. Va_opt is therefore taken where rectifier and network together are most efficient, at the amplitude where a network matched to the rectifier delivers exactly the power that the rectifier takes. At the chosen width the rectifier's own capacitance supplies most of the susceptance that the match needs, so the L-section is a series inductor and a small shunt capacitor. A shunt inductor would have to resonate that capacitance away at Q 35, which cost 3 percentage points at tt.

The power-good monitor divides vstore by 6 with a stack of diode-connected devices, each in its own well, and compares the result with a zero-Vgs reference near 0.15 V in a self-biased hysteretic comparator. The reference's lower device has four binary width segments for a one-point trim. A start-up hold keeps pg low until the reference has settled. The load switch's gate is slew-limited by a MIM capacitor, so that the inrush into the tag's 1 uF stays small; its turn-on time, drop and leakage are not yet measured by a bench.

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

Every figure below comes from the schematic (all six blocks as transistors, with estimated junction areas, wire loads and the rectifier's well diodes; nothing is drawn yet). They were made by the whole sign-off run of `make check` on a clean clone (`signoff run signoff/meeva.toml`, which writes `build/signoff/meeva/spec/table.md`). The worst value over the corners tt, ss_cold and ff_hot is given, and "3 sigma" rows use 30 fixed-seed mismatch samples a corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Efficiency at 0 dBm, 1.0 V battery, tt | at least 33% | 28.3% | tt | missed, open |
| Efficiency at 0 dBm, 0.9 to 1.1 V battery, every corner | at least 24% | 25.1% | ss_cold, 0.9 V | met |
| Charging current at -10 dBm, 1.0 V battery, every corner | at least 2 uA | -0.05 uA | ff_hot | missed, open |
| Input return loss at 0 dBm, every corner | at least 6 dB | 17.3 dB | ff_hot, 1.1 V | met |
| Storage node at +10 dBm, 1 nF and 1 Mohm, from 1.6 V, every corner | at most 1.95 V | 1.716 V | ss_cold | met |
| Limiter loop phase margin, 0.1 to 5 mA, every corner | at least 45 deg | 90.0 deg | tt | met |
| Power-good rising threshold, untrimmed, 3 sigma, every corner | 0.78 to 1.02 V | 0.818 to 0.966 V | low end at tt | met |
| Power-good hysteresis, mean less 3 sigma, every corner | at least 50 mV | 77.1 mV | tt | met |
| Power-good rising threshold after a one-point trim at 27 C, 0 to 70 C | within 30 mV of 0.90 V | no value | | open (bench) |
| Reference settling after battery connection, every corner | at most 2 ms | 3.40 ms | ss_cold | missed, open |
| Battery current with no RF, 1.0 V, tt | at most 300 nA | 21.1 nA | tt | met |
| Model against transistors, efficiency at 0 dBm | within 3 pp | | | model not built |
| Stretch: efficiency at 0 dBm, tt | at least 40% | 28.3% | tt | missed |
| Stretch: charging current at -15 dBm, tt | at least 0.5 uA | -0.02 uA | tt | missed |
| Own: share of the 0 dBm charging current still to settle | at most 2% | 0.03% | tt, 1.0 V | met |
| Own: core current with no RF, 1.0 V, ff_hot | at most 300 nA | 178 nA | ff_hot | met |
| Own: power-good edges over one slow rise and fall | exactly 2 | 2 | every corner | met |
| Own: power-good high after a 0.85 V battery is connected | at most 1 us | 0.34 us | ff_hot | met |

The open rows, with their reasons, are listed in `signoff/pending`, which CI prints. The efficiency rows rest on a two-stage rectifier whose conversion falls as 1.04 (Vo/2N)/Va. Three recorded attempts are in `doc/failures.md`, and the best is 28.3% at tt. At -10 dBm the network matched at 0 dBm leaves the rectifier near 0.5 V, below conduction.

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

Schematic figures at the corners of the specification (tt: 1.0 V, 27 C; ss_cold: ss, 0.9 V, 0 C, high R and C; ff_hot: ff, 1.1 V, 70 C, low R and C). The result table above names the run.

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
| Battery current with no RF, tt | | | 300 | nA |
| Pump devices (nfet_01v8_lvt), W / L | | 144 / 0.35 | | um |
| Pump capacitors | | 29 | | pF |
| L-section, series inductor (Q 35) | | 22.7 | | nH |
| L-section, shunt capacitor (Q 200) | | 0.15 | | pF |
| Bond wire and pad | | 1 / 200 | | nH / fF |

## Design sweep

`make design` ran `design/sweep.py` on the rectifier alone (schematic, with the core's well diodes and pad wire load), and wrote `design/results.md` and the plot below. Va was swept from 0.3 to 1.0 V in 50 mV steps for lengths of 0.15, 0.25, 0.35 and 0.5 um. Runs above 1.0 V took over 5 minutes each and were left out. For widths of 96, 144 and 288 um the sweep found the Va at which a network matched to the rectifier delivers what the rectifier takes, and the efficiency of rectifier and network together there.

| Figure | Value |
|---|---|
| Length, width | 0.35 um, 144 um |
| Va_opt | 0.871 V |
| R_req (first-harmonic input resistance at Va_opt) | 414 ohm |
| C_in at Va_opt, with wells and wire load | 0.652 pF |
| Rectifier efficiency at Va_opt | 30.3% |
| L-section (closed form) | series 22.71 nH, shunt 0.291 pF, network efficiency 92.8% |
| Estimate, rectifier times network | 28.1% |
| Threshold (constant current, 100 nA x W/L, bulk on gate) | 0.397 V |
| Closed form, moderate-inversion maximum at that threshold | 38.7% |
| Closed form, strong inversion at Va_opt | 29.8% |
| -10 dBm through the fixed network, tt | Va 0.528 V, 0.082 uA |
| -10 dBm through the fixed network, ss_cold | 0.017 uA |

The closed-form maximum of the reference paper's Section IV assumes no input capacitance, so it lies well above what a network with inductor Q 35 can deliver. The shunt capacitor of the bench network is 0.15 pF, not the closed form's 0.29 pF, because the pad carries the rectifier's harmonics and the whole harvester peaks there (`doc/failures.md`).

![Rectifier efficiency and input resistance against Va](doc/design_sweep.png)

*Rectifier alone, tt, 1.0 V battery, schematic (`make design`). The dotted line is the chosen Va_opt.*

## Files

| What | Where |
|---|---|
| Leaf blocks, one subcircuit a file | `blocks/rectifier.spice`, `blocks/limiter.spice`, `blocks/reference.spice`, `blocks/divider.spice`, `blocks/comparator.spice`, `blocks/loadswitch.spice` |
| Top level with well diodes and estimated wire loads, and the monitor level | `blocks/meeva.spice`, `blocks/monitor.spice` |
| Antenna, L-section and pad model | `benches/rfsource.spice` |
| Testbenches | `benches/*.sp` |
| Measurement library and harvest post-processing | `meeva/` |
| Design sweep | `design/sweep.py`, results in `design/results.md` |
| Sign-off configuration and open items | `signoff/meeva.toml`, `signoff/pending` |
| Design review and failures | `doc/design_review.rst`, `doc/failures.md` |
| Tests | `tests/` |

## Running it

You need ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command, which must be installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the harvester at 0 dBm, tt, with a 1.0 V battery. It prints the efficiency, the charging current and the return loss:

```
make harvest
```

Run the tests, the whole sign-off and the list of open items, as CI does:

```
make check
```

`make design` reruns the design sweep (about 30 minutes on 4 cores, outside CI) and rewrites `design/results.md` and `doc/design_sweep.png`.
