# meeva

meeva is a 915 MHz RF energy-harvesting front end for a battery-less sensor tag, on SKY130. RF power from a 50 ohm antenna passes an off-chip L-section, a bond wire and the pad into a two-stage Dickson rectifier, which charges a 1.0 V storage battery (valid from 0.9 to 1.1 V) behind 10 ohm. A shunt limiter holds the storage node below 1.95 V when the battery is replaced by a small capacitor at high power. A nanowatt power-good monitor compares a divided storage voltage with a two-transistor reference and drives a load switch that hands the storage node to the tag.

## How it works

The rectifier has four diode-connected nfet_01v8_lvt devices and MIM pump capacitors. Each device's bulk is tied to its gate and drain, so the source junction is forward biased while the device conducts and its threshold drops. Devices 2 and 3 sit in isolated p-wells inside a deep n-well on the storage node, and device 4 has its own deep n-well tied to its p-well, because that p-well peaks near 3/4 vstore + Va.

The rectifier is sized by the non-iterative method of *A Non-Iterative Method for Design of Radio Frequency Energy Harvesters* (Izad et al., IEEE TCAS-I, 2024), Section II-B. The rectifier alone is swept against its input amplitude Va, and its first-harmonic input resistance and capacitance give the L-section in closed form (the same paper, Section III). The efficiency of a battery-loaded two-stage Dickson falls as 1.04 (Vo/2N)/Va, while its input capacitance, set mostly by overlap and junctions, rises with the width that a low Va needs. Va_opt is therefore taken where rectifier and network together are most efficient, at the amplitude where a network matched to the rectifier delivers exactly the power that the rectifier takes. At the chosen width the rectifier's own capacitance supplies most of the susceptance that the match needs, so the L-section is a series inductor and a small shunt capacitor. A shunt inductor would have to resonate that capacitance away at Q 35, which cost 3 percentage points at tt.

The power-good monitor divides vstore by 6 with a stack of diode-connected devices, each in its own well, and compares the result with a zero-Vgs reference near 0.15 V in a self-biased hysteretic comparator. The reference's lower device has four binary width segments for a one-point trim. The load switch turns on over at least 0.25 ms, so that the inrush into the tag's 1 uF stays small.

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

RESULTS_TABLE

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| rf | input | RF | Pad node, fed from the antenna through the L-section and a 1 nH bond wire |
| vstore | supply | battery | Storage node, the battery's positive terminal |
| vss | supply | ground | Substrate and ground |
| vout | output | vstore | Switched supply to the tag, on while pg is high |
| pg | output | vstore | Power good, high while vstore is above the rising threshold, with hysteresis |
| trim3 to trim0 | input | static | Reference trim code, each pin tied to vstore or vss; code 1000 is untrimmed |

## Key parameters

KEY_PARAMETERS

## Design sweep

DESIGN_SWEEP

## Files

| What | Where |
|---|---|
| Leaf blocks, one subcircuit a file | `blocks/rectifier.spice`, `blocks/limiter.spice`, `blocks/reference.spice`, `blocks/divider.spice`, `blocks/comparator.spice`, `blocks/loadswitch.spice` |
| Top level with well diodes and estimated wire loads | `blocks/meeva.spice` |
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
