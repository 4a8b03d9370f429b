# meeva datasheet

meeva is a 915 MHz RF energy-harvesting front end on SKY130 for a battery-less sensor tag. RF power from a 50 ohm antenna passes an off-chip L-section, a bond wire and the pad into a two-stage Dickson rectifier, which charges a storage battery. A shunt limiter clamps the storage node at high power when no battery holds it. A nanowatt power-good monitor, with a one-point trim, asserts pg once the storage voltage has risen past its threshold and the reference has settled, and pg closes a load switch that hands the storage node to the tag.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf | input | RF input from the pad, 915 MHz |
| vstore | supply | Storage node, battery behind 10 ohm |
| vss | supply | Ground and substrate |
| pg | output | Power good, high when vstore has passed the rising trip and the start-up hold has run out |
| vout | output | Switched tag supply, vstore through the load switch while pg is high |
| trim3 to trim0 | input | Power-good trim code, tied to vstore or vss; 0101 is untrimmed, a higher code lowers the threshold |

## Operating conditions

| Parameter | Value |
|---|---|
| Frequency | 915 MHz |
| Source | 50 ohm antenna |
| L-section | 21.5 nH series inductor, Q 35; 0.015 pF shunt capacitor, Q 200 |
| Bond wire and pad | 1 nH, 200 fF |
| Battery | 0.9 to 1.1 V behind 10 ohm, 1.0 V nominal |
| Temperature | 0 to 70 C |
| Corners judged | tt at 27 C and 1.0 V; ss at 0 C and 0.9 V with high R and C; ff at 70 C and 1.1 V with low R and C |

The network values are those of the harvest bench (`benches/rfsource.spice`), which the model reads too. The rows at 0 dBm and 1.0 V are judged at 1.0 V at every corner.

## Curves

Each curve below was drawn by `make datasheet` (`meeva/datasheet.py`) from the sign-off run named in the table of rows, and from `make pg-temperature`, which was run on the same drawing (commit eb8c6d0).

![Efficiency and charging current against available power](datasheet/efficiency.png)

Efficiency and charging current into a 1.0 V battery. The lines are the model at each corner, with tables that the sign-off's model bench made at that corner on the extracted blocks. The dots are the sign-off's whole-core transistor runs on the extracted blocks (harvest bench) at the same corner. Efficiency peaks near 0 dBm, where the network is matched. Below about -8 dBm the rectifier no longer conducts, and the battery current is the core's own leakage.

![Return loss against available power](datasheet/return_loss.png)

Return loss at the antenna port. The model takes the input admittance from the first harmonic alone, so it reads a few dB below the transistor runs at 0 dBm, where both stay above 15 dB.

![Power-good trips against temperature](datasheet/pg_temperature.png)

Rising and falling trips of the untrimmed monitor as drawn in the core, extracted, with no mismatch, from `make pg-temperature`: the power-good bench's 0.5 V/s sweep at each process corner from 0 to 70 C.

![The whole core as drawn](layout.png)

The whole core as drawn by `make layout` (`layout/meeva_layout.py`): the six blocks (75899 um2) placed and wired by hand in the top cell `meeva`, 405.6 x 282.7 um, 114660 um2 of bounding box against the 150000 um2 budget. It passes DRC in both decks and LVS as a whole (sign-off run of `signoff/top.toml` named below).

## Power-good monitor

The trim code sets the width of the reference's lower device in unit cells, and every higher code is wider and gives a lower threshold. Six times vref approximates the rising threshold referred to vstore. The figures are from the reference_trim bench at tt and 27 C, on the extracted reference, in the sign-off run of the reference configuration named below. Code 0101 is the untrimmed part. The largest step between successive codes is 25.7 mV at tt, 23.4 mV at ss_cold and 29.1 mV at ff_hot, and the range at 27 C is 241.6 to 243.0 mV at the three process corners.

| Code | Width (units) | Six times vref (mV) | Code | Width (units) | Six times vref (mV) |
|---|---|---|---|---|---|
| 0000 | 52 | 1025.1 | 1000 | 120 | 856.7 |
| 0001 | 59 | 999.8 | 1001 | 127 | 845.4 |
| 0010 | 67 | 974.1 | 1010 | 135 | 833.2 |
| 0011 | 74 | 954.2 | 1011 | 142 | 823.2 |
| 0100 | 84 | 928.5 | 1100 | 152 | 809.4 |
| 0101 | 91 | 912.5 | 1101 | 159 | 800.5 |
| 0110 | 99 | 895.5 | 1110 | 167 | 790.6 |
| 0111 | 106 | 881.9 | 1111 | 174 | 782.6 |

Trim each part once at 27 C: ramp the store slowly (0.5 V/s), read the rising trip at the untrimmed code, and walk the codes in width order to the code whose rising trip lies nearest 0.903 V. The target sits 3 mV above 0.90 V because the trimmed trip drifts mostly downwards away from 27 C: lower at 0 C in 86 of 90 mismatch samples (median 3.3 to 6.3 mV lower), and at 70 C by a median of -7.8 mV at ss_cold, -0.8 mV at tt and +3.1 mV at ff_hot (pgtrim bench aimed at 0.90 V, 30 samples at each corner, whole core extracted). The pgtrim bench trims this way.

When the store collapses, for example when the battery is removed while the tag draws 1 mA from its 1 uF (about 1 V/ms), pg falls within 50 mV of the falling threshold: 19.5 mV above it at tt, 43.2 mV below it at ss_cold and 18.9 mV below it at ff_hot (pgfall bench, sign-off run below, whole core extracted, untrimmed).

![Rising trip against ramp rate](datasheet/pg_ramp_rate.png)

On a store that charges from 0 V, the rising trip at ss_cold grows with the ramp rate, from 0.907 V at 5 V/s to 0.998 V at 50 V/s and 1.297 V at 500 V/s, with one rising edge at every rate (`make pg-ramp-rate` on the whole core as drawn, extracted, on the code of eb8c6d0, untrimmed, no mismatch). Above about 60 V/s at 0 C the trip lies above the 1.02 V window, because the reference lags the store and then overshoots.

pg is held low after every fast rise of the store by the start-up hold, which has no latch, so a battery connection and a battery contact that closes again after an outage both give one rising edge. In the reconnect bench, whose 1.0 V battery's contact closes from rest and then again after outages of 3 ms and 1 ms under the tag's 1 kohm and 1 uF, pg rises once after each closure at every corner: first 0.22 ms after closing from rest at tt, 2.6 ms at ss_cold and 15 us at ff_hot (sign-off run below, whole core extracted, untrimmed). Rises slow enough for the reference to follow, such as a 50 V/s ramp, leave the hold unarmed.

## Rows

Every row of the specification, with its worst figure over the corners, where it occurs and its view. "Extracted" means simulated from Magic's capacitance extraction of the layout, with the kit's well diodes at the drawn areas: of the whole core as drawn, of the monitor as drawn in the core (the core's drawing less the rectifier, limiter and rf, for the benches that hold the storage node from a source with no RF), or of one block.

<!-- ROWS BEGIN: generated by make datasheet (meeva/datasheet.py); do not edit by hand -->

From these runs, in the checkout of commit eb8c6d0:

- `signoff run signoff/meeva.toml`, verdict OPEN, report written 2026-12-25 07:40 UTC
- `signoff run signoff/top.toml`, verdict PASS, report written 2026-12-25 07:18 UTC
- `signoff run signoff/rectifier.toml`, verdict PASS, report written 2026-12-25 07:16 UTC
- `signoff run signoff/comparator.toml`, verdict PASS, report written 2026-12-25 07:16 UTC
- `signoff run signoff/reference.toml`, verdict PASS, report written 2026-12-25 07:16 UTC
- `signoff run signoff/divider.toml`, verdict PASS, report written 2026-12-25 07:16 UTC
- `signoff run signoff/limiter.toml`, verdict PASS, report written 2026-12-25 07:16 UTC
- `signoff run signoff/loadswitch.toml`, verdict PASS, report written 2026-12-25 07:16 UTC
- `signoff run signoff/limiter_temperature.toml`, verdict PASS, report written 2026-12-25 07:18 UTC

| Configuration | Row | Limit | Worst figure | Where | View | Verdict |
|---|---|---|---|---|---|---|
| meeva | eff_0dbm_typ | at least 33 | 28.04 % | tt pav_dbm=0 vdd=1.0 | extracted whole core | pending: out of reach after three recorded attempts (doc/attempts/eff_0dbm_typ_1.md to _3.md): best figure 28.04% at tt, 1.0 V, extracted (sign-off run of c432d27); the two-stage ... |
| meeva | eff_0dbm | at least 24 | 25.07 % | ss_cold pav_dbm=0 vdd=0.9 | extracted whole core | met |
| meeva | icharge_m10dbm | at least 2 | -0.1977 uA | ff_hot pav_dbm=-10 vdd=1.0 | extracted whole core | pending: out of reach after three recorded attempts (doc/attempts/icharge_m10dbm_1.md to _3.md): best figure -0.008 uA at ss_cold, -0.014 uA at tt and -0.13 uA at ... |
| meeva | return_loss_0dbm | at least 6 | 17.01 dB | ss_cold pav_dbm=0 vdd=1.1 | extracted whole core | met |
| meeva | clamp_10dbm | at most 1.95 | 1.72 V | ss_cold pav_dbm=10 | extracted whole core | met |
| meeva | clamp_phase_margin | at least 45 | 90.02 deg | tt | extracted blocks | met |
| meeva | pg_rise_untrimmed | at least 0.78, at most 1.02 | 0.8069 V | ss_cold, 3sigma of 30 samples | extracted monitor as drawn in the core | met |
| meeva | pg_hysteresis | at least 50 | 58.69 mV | ss_cold, 3sigma of 30 samples | extracted monitor as drawn in the core | met |
| meeva | pg_rise_trimmed | at most 30 | 17.33 mV | ff_hot sample 10 | extracted monitor as drawn in the core | met |
| meeva | ref_startup | at most 2 | 9.187 ms | ss_cold | extracted whole core | pending: out of reach after three recorded attempts (doc/attempts/ref_startup_1.md to _3.md): 9.65 ms at ss_cold, 0.66 ms at tt and 0.044 ms at ff_hot on ... |
| meeva | ibat_idle | at most 300 | 28.38 nA | tt vdd=1.0 | extracted whole core | met |
| meeva | model_agreement | at most 3 | 0.8085 pp | ff_hot pav_dbm=0 vdd=1.0 | model against the extracted whole core | met |
| meeva | harvest_settled | at most 2 | 0.02678 % | ff_hot pav_dbm=0 vdd=0.9 | extracted whole core | met |
| meeva | harvest_settled_low_power | at most 40 | 2.174 nA | ff_hot pav_dbm=-10 vdd=1.0 | extracted whole core | met |
| meeva | harvest_settled_low_power_m15dbm | at most 10 | 0.2778 nA | tt pav_dbm=-15 vdd=1.0 | extracted whole core | met |
| meeva | harvest_above_no_rf | at least -0.002 | 0.0003423 uA | ss_cold pav_dbm=-10 vdd=1.0 | extracted whole core | met |
| meeva | harvest_above_no_rf_m15dbm | at least -0.002 | -0.0008023 uA | tt pav_dbm=-15 vdd=1.0 | extracted whole core | met |
| meeva | ibat_idle_ff_hot | at most 300 | 282.8 nA | ff_hot vdd=1.0 | extracted whole core | met |
| meeva | pg_edges_one_per_crossing | at least 2, at most 2 | 2 | tt | extracted monitor as drawn in the core | met |
| meeva | pgramp_pg_low | at most 0.1 | 0.04803 V | ss_cold | extracted whole core | met |
| meeva | pgramp_vout_low | at most 0.1 | 0.001102 V | ss_cold | extracted whole core | met |
| meeva | pgramp_rise_50 | at least 0.78, at most 1.02 | 0.9979 V | ss_cold | extracted whole core | met |
| meeva | pgramp_rise_500 | at least 0.78, at most 1.02 | 1.298 V | ss_cold | extracted whole core | pending: 1.298 V at ss_cold, 0.997 V at tt and 0.941 V at ff_hot on the whole core as drawn (signoff sim of the pgramp ... |
| meeva | pgramp_one_rise | at least 1, at most 1 | 1 | tt | extracted whole core | met |
| meeva | pg_fall_in_time | at most 50 | 43.17 mV | ss_cold | extracted whole core | met |
| meeva | pg_rise_trimmed_3sigma | at most 30 | 27.59 mV | ff_hot, 3sigma of 30 samples | extracted monitor as drawn in the core | met |
| meeva | ref_no_overshoot | at most 1.5 | 41.19 mV | tt | extracted whole core | pending: 44.2 mV at ss_cold, 46.6 mV at tt and 45.5 mV at ff_hot against 1.5 mV on the whole core as drawn (sign-off run ... |
| meeva | ref_leak_margin | at least 10 | 0.006917 | ss_cold | extracted monitor as drawn in the core | pending: 0.0069 at ss_cold and 1.68 at ff_hot against 10 on the monitor as drawn in the core (sign-off run of 2a4596a; 0.0069 and 1.51 ... |
| meeva | reconnect_one_rise | at least 1, at most 1 | 1 | tt | extracted whole core | met |
| meeva | startup_pg_low | at most 0.001 | 0 ms | tt | extracted whole core | met |
| meeva | switch_turn_on | at least 0.25 | 0.7205 ms | ff_hot | extracted blocks | met |
| meeva | switch_drop | at most 50 | 45.2 mV | ss_cold | extracted blocks | met |
| meeva | switch_inrush | at most 4 | 3.041 mA | ff_hot | extracted blocks | met |
| meeva | switch_off_leakage | at most 0.3 | 0.2714 uA | ff_hot | extracted blocks | met |
| meeva | eff_0dbm_typ_stretch | at least 40 | 28.04 % | tt pav_dbm=0 vdd=1.0 | extracted whole core | stretch missed |
| meeva | icharge_m15dbm_stretch | at least 0.5 | -0.02918 uA | tt pav_dbm=-15 vdd=1.0 | extracted whole core | stretch missed |
| top | top_eff_0dbm | at least 26 | 28.04 % | tt pav_dbm=0 vdd=1.0 | extracted whole core | met |
| top | top_harvest_settled | at most 2 | 0.002754 % | tt pav_dbm=0 vdd=1.0 | extracted whole core | met |
| rectifier | rectifier_eff_matched | at least 26 | 27.93 % | ss_cold vdd=0.9 | extracted block | met |
| comparator | hyst_vdiv_mv | at least 8.3 | 11.56 mV | ss_cold | extracted block | met |
| reference | trim_step_max_mv | at most 30 | 29.09 mV | ff_hot | extracted block | met |
| reference | trim_range_27c_mv | at least 240 | 241.6 mV | ff_hot | extracted block | met |
| divider | divider_ratio_error | at most 1 | 0.3747 % | ss_cold vdd=0.9 | extracted block | met |
| limiter | limiter_leak_ua | at most 0.2 | 0.09533 uA | ff_hot vdd=1.0 | extracted block | met |
| loadswitch | loadswitch_drop_mv | at most 50 | 45.2 mV | ss_cold | extracted block | met |
| limiter_temperature | clamp_10dbm_resistor_tc | at most 1.95 | 1.715 V | ss_cold pav_dbm=10 | schematic limiter with the resistor's coefficient, other blocks extracted | met |
| limiter_temperature | clamp_phase_margin_resistor_tc | at least 45 | 90.02 deg | ss_cold | schematic limiter with the resistor's coefficient, other blocks extracted | met |
| limiter_temperature | limiter_leak_resistor_tc | at most 0.2 | 0.08315 uA | ff_hot vdd=1.0 | schematic limiter with the resistor's coefficient, other blocks extracted | met |

<!-- ROWS END -->

## Rows not met

These rows stand open in `signoff/pending`, with their figures from the run above.

- Efficiency at 0 dBm and 1.0 V at tt is 28.04% against 33%. Three recorded attempts (`doc/failures.md`) show it out of reach for a two-stage rectifier behind this network: the rectifier converts at about 1.04 (Vo/2N)/Va, and its input Q, which width does not change, sets the network's loss.
- The charging current at -10 dBm is the core's leakage (-0.008 to -0.205 uA) against 2 uA. A network sized for -10 dBm fails the 0 dBm rows, so this waits for the stage-count option.
- The reference settles in 9.2 ms at ss_cold against 2 ms, overshoots by 39 to 41 mV against 1.5 mV, and its leak margin at ss_cold is 0.007 against 10.
- On a 500 V/s ramp at ss_cold pg rises once, at 1.30 V, above the 1.02 V window, after vdiv has passed the slow reference's overshoot.

## Model

`model/meeva.sv` is a real-number SystemVerilog model for the tag's top-level simulations. It maps available power, storage voltage and trim code to charging current, the rectifier's input resistance and capacitance, the antenna port's impedance, pg and vout. Compile it with any testbench, and give it the folder of one corner's tables:

```
iverilog -g2012 -o tag.vvp model/meeva.sv tag_tb.sv
vvp tag.vvp +meeva_tables=model/tables/tt
```

| Port | Type | Description |
|---|---|---|
| pav_dbm | input real | Available power at the antenna (dBm); -100 stands for no RF |
| vstore | input real | Storage voltage (V) |
| trim | input logic [3:0] | Trim code |
| icharge | output real | Current into the battery (A), the rectifier's less the limiter's and monitor's |
| va | output real | Rectifier input amplitude (V) |
| rin, cin | output real | Rectifier first-harmonic input resistance (ohm) and capacitance (F) |
| zin_re, zin_im | output real | Antenna-port impedance (ohm) |
| in_range | output logic | Low when vstore lies outside the rectifier's rows (0.5 to 1.8 V) or Va at the end of their span, where the end values hold |
| pg | output logic | Power good |
| vout | output real | Switched tag supply, vstore while pg is high |

The rectifier's table holds its battery current and first-harmonic input admittance against Va at storage voltages of 0.5, 1.0, 1.4 and 1.8 V, from runs of the rectifier alone driven through 1 ohm: eleven Va points from 0.5 to 1.15 V at 1.0 V, five from 0.5 to 1.0 V at 0.5 V, and from near conduction to 1.65 V at 1.4 and 1.8 V, where only high power drives the rectifier. Between Va points the model interpolates by monotone cubics. Between storage voltages it weights the two rows around vstore linearly, each read at Va shifted by a quarter of the difference in storage voltage, because a two-stage Dickson delivers a given current at Vo = 4 (Va - Vd); with rows 0.4 V apart this stays within 0.07 points of efficiency of rows 0.1 V apart at 0.9 and 1.1 V and 0 dBm, where unshifted rows were 0.37 points off (tables of tt). The limiter's table is its DC current from 0.5 to 2.1 V in 10 mV steps, so the model clamps the store where the limiter takes what the rectifier delivers. The monitor's current is tabulated from 0.9 to 1.1 V and held beyond, where it is nanoamperes against the rectifier's and limiter's currents. The model solves the L-section, bond wire and pad for the Va at which the network delivers what the rectifier takes, so no table point sits at any particular available power: regula falsi, with the Illinois halving of a stale end, from a bracket around an estimate read from a grid of solutions (1 dB by 50 mV, made at the first solve), until the network and the trial agree within 1 nV. The estimate depends on the inputs alone, so the same inputs give the same outputs.

pg follows the monitor's own runs at the same corner: the rising and falling trips at code 0101, vref at each code (a code scales both trips by its vref over that of 0101), and the start-up hold from a battery connection to pg's rise. The monitor counts as unpowered below 0.5 V, which is the model's own setting and not a measured figure. pg is then low, and the hold starts again on the next rise. The transistors arm their hold only on a rise faster than the reference can follow, while the model starts it on every rise through 0.5 V, On a slow ramp either hold has run out long before the trip. The model has no reference to lag a fast ramp, so at 500 V/s at ss_cold its pg rises at about 1.16 V, when its 1.32 ms hold from the store's passing 0.5 V runs out, where the transistors' pg rises at 1.30 V (hold of the model bench at ss_cold, sign-off run above). The model leaves out the load switch's drop and every time constant but the start-up hold.

The tables come from the model bench (`python3 -m meeva.modelbench`, bench `model` in `signoff/meeva.toml`). At each corner it runs the rectifier alone at the 29 points above and at rest for each row, the limiter's DC sweep, the monitor on a battery, the power-good sweep, the trim codes and the start-up hold, all on the extracted blocks, and writes the tables into its run folder. Each rectifier point starts from the zero-drift levels of its pump nodes, as the harvest bench does. It then runs the whole core once at 0 dBm and 1.0 V, evaluates the model at the same point, and prints the difference in efficiency as eff_error_pp. In the sign-off run named above, the model read 27.56%, 26.65% and 28.59% against the transistors' 28.04%, 26.85% and 29.40% at tt, ss_cold and ff_hot, within 0.48, 0.19 and 0.81 points. With the planted fault, which ties the limiter to rf in the core's netlist, the difference grew to 18.9 to 22.2 points. The tables for tt are kept in `model/tables/tt` (made by `make model-tables`). Below 0.5 V the rectifier's current is tens of picoamperes, so the model takes the operating point with no RF there and interpolates up to the 0.5 V point. At -10 dBm, where the network gives 0.48 to 0.50 V, it reads -0.0078, -0.0058 and -0.143 uA at tt, ss_cold and ff_hot, against the transistors' settled -0.015, -0.008 and -0.205 uA, so below about -8 dBm it overstates the charging current by up to 62 nA.

| Table | Record | Meaning |
|---|---|---|
| rectifier.tab | point vstore va ibat g c | Battery current (A), input conductance (S) and capacitance (F) at Va (V), rows by rising vstore, Va rising within a row |
| limiter.tab | current vstore i | Limiter current (A) from vstore, rising vstore |
| monitor.tab | trip vrise vfall | Rising and falling trips at code 0101 (V) |
| | vref code v | Reference at each of the 16 codes (V) |
| | hold s | Start-up hold (s) |
| | current vstore i | Monitor current (A), rising vstore |

A missing table, a garbled or non-finite record, an out-of-order row or a missing code stops the simulation with a message that names the table and line.

At +10 dBm, with the battery replaced by 1 nF and 1 Mohm from 1.6 V, the model holds the store within 7 mV of the transistors at every corner (`make model-clamp`, outside CI: each corner's tables from the model bench, the clamp bench on the whole core as drawn, and the model on those tables in `model/meeva_clamp_tb.sv`; results in the README). `make model-speed` times the model in Icarus: one operating point takes about 0.18 ms (README, Model and datasheet), and making the grid takes about half a second at the first solve.

The model's own testbench (`model/meeva_tb.sv`, `make model`) checks that no output is unknown after power-up, that pg rises and falls once on a slow sweep at the table's trips, that the charging current never falls as available power rises, and that pg and the charging current return to their values after the storage node and RF are removed and restored. The model bench runs it on each corner's tables as well. A tag's own testbench (`model/meeva_tag_tb.sv`, in `make model` on the tables of tt, 1 ns time unit, the start-up hold counted in ns of simulated time) charges a 1 uF store from 0 V at 0 dBm by forward Euler in 10 us steps, with the tag drawing 0.1 mA from vout once pg is high, then raises the RF to +10 dBm and drops it to -20 dBm. It fails on any unknown or non-finite output, checks that pg rises once, within one step above the rising trip, and falls once, within one step below the falling trip, and that the store stays at or under 1.95 V at +10 dBm. On the tables of tt the store settles at 1.473 V at 0 dBm and peaks at 1.599 V at +10 dBm.
