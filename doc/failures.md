# Design failures

Each entry gives what failed, its cause and its fix. Figures are from simulations of the view and at the corner named, schematic unless an entry says extracted.

## Rectifier and matching network

### Efficiency at 0 dBm, typical, below 33% (three attempts)

The row eff_0dbm_typ asks for 33% at tt with a 1.0 V battery. It stays open. The cause is the same in every attempt. A battery-loaded two-stage Dickson converts at about 1.04 (Vo/2N)/Va, so 33% overall would need Va near 0.74 V and a network above 0.93. At that amplitude the devices still conduct weakly, and the width that brings their input resistance down to a few hundred ohm also brings an input capacitance whose Q (omega R_in C_in) is 5 to 15. The L-section must absorb that capacitance, and its inductor, at Q 35, loses more the higher the total Q. At L = 0.35 um the input capacitance is almost all overlap and junction capacitance (0.107 pF of the 0.13 pF of a 48 um device at Va 0.3 V, where nothing conducts), so no length or bias moves it much.

1. Pump capacitors of 7.3 pF, W = 288 um, L = 0.35 um, series-inductor and shunt-capacitor network sized from a rectifier run without the well diodes: 23.2% at tt (harvest deck run by hand). The return loss was 7.8 dB. The network had been sized for the wrong resistance: the well diodes and the pad wire load were missing from the rectifier run, and the required resistance did not count the network's own loss.
2. Pump capacitors raised to 29 pF and the network sized from the rectifier run with the core's well diodes and wire load, at the delivered power. At W = 288 um the load is too capacitive for a shunt capacitor, and the shunt-inductor network of the plan gives 24.9% at tt with a return loss of 15.5 dB (25.7% once device 2's deep n-well was tied to its p-well, which loads the pump node with the deep n-well to substrate junction, 0.077 fF/um2, instead of the p-well to deep n-well junction, 0.38 fF/um2). A grid of the inductor and capacitor at plus and minus 10% found nothing better than the closed-form values.
3. The width swept at 96, 144 and 288 um, each at the Va where a network matched to it delivers what the rectifier takes (`make design`). W = 144 um matches at Va 0.87 V with an input Q low enough for a shunt capacitor, so the series-inductor network replaces the plan's shunt inductor. With the closed-form network (22.7 nH, 0.29 pF) the harvest bench gives 27.9% at tt and 24.3% at ss_cold with a 0.9 V battery (signoff sim); with the shunt capacitor at 0.15 pF (next entry), 28.3% at tt and 25.1% at ss_cold, 0.9 V (sign-off run).

The best figure without the MIM bottom plates was 28.3% at tt in the sign-off run, against 33%, with the network's capacitor at 0.15 pF (see the next entry). With the bottom plates in the schematic and the tiles and network re-derived (MIM bottom plates, below) it is 27.99% at tt in the sign-off run. On the drawn core it is 28.04% at tt (sign-off run of c432d27, extracted). The row carries out_of_reach in the locked limits, with one record a file in `doc/attempts/`.

### Closed-form shunt capacitor too large

The closed form gives 0.29 pF for the shunt capacitor from the rectifier's first-harmonic admittance under a sine. In the harvester the pad voltage carries the rectifier's harmonics, and the whole chain peaks near 0.15 pF: 28.4% against 27.9% at tt, and 25.1% against 24.3% at ss_cold with a 0.9 V battery. The network uses 0.15 pF, and the inductor keeps its closed-form value.

### MIM bottom plates

The kit's MIM model is a plain capacitor, and its second terminal is the met3 bottom plate, which has about 12.4 aF/um2 and 41 aF/um of edge to the substrate. With the first build's eight 60 um pump tiles that is about 0.22 pF on each of n1 and n3, which the first build did not simulate. With it, the first build's network gave 22.9% at tt and 19.0% at ss_cold with a 0.9 V battery, below eff_0dbm (harvest bench, schematic). The plates now sit in `blocks/meeva.spice` at the tiles' sizes. Smaller pump capacitors carry smaller plates: 14 pF pumps (42 um tiles) with the network re-tuned to 21 nH and 0.05 pF gave 27.8% and 24.8%, and a grid of tile size, width and network on the harvest bench at ss_cold with a 0.9 V battery settled on 38 um tiles (11.6 pF), W = 144 um, 21.5 nH and 0.015 pF: 25.0% at ss_cold, 0.9 V, and 28.0% at tt (signoff sim, schematic). Tiles of 46 um cost 0.4 pp, and widths of 132 and 156 um 0.1 to 0.2 pp.

### Rectifier runs above Va 1.0 V

A rectifier-alone run at Va 1.15 V stopped with a time step too small at rf, because the pump nodes' deep n-well junctions to the substrate conduct forward at their negative peaks. The design sweep reruns such a point with gear and keeps the method with its result.

### Charging current stopped growing with width

With 7.3 pF pump capacitors, widening the devices from 96 to 340 um at Va 0.8 V raised the charging current only from 56 to 69 uA. The pump capacitors' own drop, about N/(f C) times the stage current, ate the overdrive of devices that conduct exponentially. The fix was 29 pF a pump capacitor.

### Charging current at -10 dBm (three attempts)

With the network matched at 0 dBm, the rectifier sees only about 0.55 V at -10 dBm. The devices do not conduct there, and the mean battery current is a few tens of nA of reverse leakage at every corner, which confirms the second finding of the design review. A lossless L-section matched to R_t at 0 dBm gives at most 2 sqrt(2 P_av R_t) at -10 dBm, so each attempt sized the width and the network for a higher transformation and read eff_0dbm at ss_cold with a 0.9 V battery and the -10 dBm current at every corner from the same sizes (`make sensitivity`, harvest bench, signoff sim, schematic; table in `design/sensitivity.md`):

1. Today's design, R_t near 450 ohm, W = 144 um, 21.5 nH and 0.015 pF: 25.0% at 0 dBm, and -0.011, -0.006 and -0.153 uA at -10 dBm at tt, ss_cold and ff_hot.
2. R_t = 600 ohm, W = 36 um, 28.2 nH and 0.331 pF: 19.8% at 0 dBm, below the 24% row, and 0.24 uA at tt and 1.14 uA at ff_hot at -10 dBm. The ss_cold run at -10 dBm stopped with a time step too small at rf.
3. R_t = 900 ohm, W = 12 um, 35.2 nH and 0.252 pF: 0.49, 0.02 and 3.34 uA at -10 dBm at tt, ss_cold and ff_hot. The 0 dBm run at ss_cold stopped with a time step too small at rf, where Va near 1.27 V swings the pump nodes far enough below ground that their deep n-well junctions to the substrate conduct forward. The rectifier alone converts only about 23% at that amplitude.

No attempt reaches 2 uA at tt and ss_cold, and each step towards it costs eff_0dbm, which is served first. The row stays open with today's design, and carries out_of_reach in the locked limits, with one record a file in `doc/attempts/`. Those figures came from 3 us runs started at the 0 dBm pump levels, so they were transients (Low-power charging current from a transient, below). Settled, today's design gives -0.014, -0.008 and -0.131 uA at tt, ss_cold and ff_hot (sign-off run of c432d27, extracted). Rerun from zero-drift levels with the pump nodes' junctions mended, the attempts at 600 and 900 ohm give 0.32 and 1.26 uA at tt, 0.039 and 0.115 uA at ss_cold and 1.28 and 4.41 uA at ff_hot, with eff_0dbm at 20.5% and 17.2% (`make sensitivity`, schematic rectifier with the other blocks extracted). A stage-count option is the route to -10 dBm.


### Time step too small at rf

Trial runs of 64 periods at -10 dBm, tt, from pump levels stepped over 0.10 to 0.30 V, stopped with a time step too small at rf from 2 of 21 start levels at a 40 ps step, and from others at 10 and 30 ps (hand runs, extracted). Each stop came as n1 passed -0.2674 V, where the kit's ps2dn on the pump node is forward biased by fc times its junction potential. ngspice 45 takes a diode's sidewall depletion charge above that bias from the area junction's grading (mj 0.49) instead of the sidewall's (mjsw 0.20), so the charge steps by about 1.4 fC there, and no time step can cross it. Leaving out the diode's picoohm series resistance did not help. The pump nodes' junctions now use well_ps2dn, whose fcs is set where the kit's own sidewall charge meets ngspice's value at the corner's temperature, so the charge is continuous and below that bias the junction is the kit's. Every start level then ran at 30 and 40 ps, and a 1.2 us harvest run at tt, 0 dBm moved from 28.0783% to 28.0788% (hand runs, extracted). The stops of the sensitivity attempts at ss_cold and of the harvest run at ff_hot with a 25 ps step gave the same message at the same node. They were not rerun with the old diode to confirm the cause, and with the mended one both sensitivity runs now finish.

### Low-power charging current from a transient

The harvest bench started every power from the 0 dBm pump levels and ran 1.2 us, so at -10 and -15 dBm it printed a transient: -0.028, -0.006 and -0.14 uA at tt, ss_cold and ff_hot at -10 dBm, and at tt it read 1.3% still to settle. Below conduction the pump nodes settle over tens of microseconds. The deck now finds the levels at which every pump node's mean drift is zero (`benches/pump_search.spice`): runs of 64 periods, the drift from the node means over periods 8 to 31 and 40 to 63, a Jacobian from 20 mV steps, Newton steps with Broyden updates, and a stop once the net current into every pump node is under 2 nA plus 0.01% of the battery current. The whole core then runs for 8 periods of start-up and three windows of 100 periods. Three faults of the first search were mended on the way:

- ngspice's meas avg read a node's mean 2 mV off over a ripple of 1 V, as large as the drift it was to find. The search takes its means from linearize, 32 samples a period over whole periods.
- At the default reltol of 1e-3 the integration error alone drifted the pump nodes by 380 to 2000 V/s at -15 dBm, tt, against near zero at 1e-4, and the battery current at -10 dBm, tt, read -20.7 nA at a 40 ps step and -32.5 nA at 20 ps, against -11.7 and -11.9 nA at 1e-4 (hand runs, extracted). The harvest and rectifier-alone decks set reltol to 1e-4.
- Broyden updates wandered on that scatter at the default reltol, and a fixed Jacobian made steps that overshot by about two. With reltol at 1e-4, Broyden's updates stop in 4 to 7 runs at every corner and power.

RF only adds forward current to the rectifier, so the charging current should never lie below minus the battery current with no RF, which the deck takes from an operating point. At -15 and -25 dBm, tt, it lay 0.62 and 0.47 nA below, and at -60 dBm 0.05 nA (signoff sim, extracted). The same circuit with meters in the core's supply read 0.12 nA below at -15 dBm, so the difference is within the resolution of a 100-period mean of a battery current that carries about 0.1 mA of ripple at 915 MHz. The row harvest_above_no_rf takes that resolution as 2 nA.

### Slow transients with the well diodes

A p-well to deep n-well diode on a pump node made the core's transient about 20 times slower, and rectifier runs at Va above 1.0 V took over 5 minutes each. The swinging pump nodes now carry only deep n-well to substrate diodes, and the design sweep stops at Va 1.0 V.

## Limiter

- A stack of two pfet_01v8 sense devices clamped at about 2.3 V at tt, because each needs about 0.85 V even at 0.1 uA. One device is used.
- A sense device of L = 0.5 um over 2.2 Mohm leaked 76 nA at 1.0 V, tt, against a budget near 20 nA. L = 2 um over about 15 Mohm gives 10.7 nA.
- With 5 um fingers the shunt leaked 133 nA at 1.0 V, ff and 70 C. Below about 7 um a finger, nfet_01v8 leaks about 7 times more per micron. 10 um fingers give 92 nA for the whole limiter.
- With a 2 fF feed-forward capacitor, a 1.5 mA step from 1.6 V overshot to 1.80 V at ss_cold and dipped to 1.19 V at ff_hot. With 0.8 pF the clamp level still drifted by 3.5 mV over 2 us. 3.2 pF matches the high-frequency ratio of the gate divider to its DC ratio and removes the tail.
- In a transient, a diode's [id] includes its capacitance current, which looked like milliamperes of well junction current. The clamp bench subtracts [capcur].
- ngspice simulates the body of the kit's res_xhigh_po as a behavioural resistor and drops its temperature coefficients: the pull-down reads 14.75 Mohm at 0, 27 and 70 C alike (hand run of the kit's device). The extracted limiter cannot carry a correction, so the limiter's clamp, loop and leakage rows run once more in `signoff/limiter_temperature.toml` on the schematic limiter with the resistor's length scaled by the kit's body coefficient at each corner (README, Limiter resistor over temperature).
- The first drawn limiter failed DRC (capm.11 and capm.2b, signoff run of the limiter configuration, drc) because the met3 pad of the gate via stack above the feed-forward MIM sat 0.67 um from its bottom plate and 1.2 um from its capm. The gate bus now runs 2 um above the capm, which clears the 1.34 um rule.

## Power-good monitor

- The reference drifted 5 to 20 mV over 0 to 70 C with wider or longer lower devices, because the zero-Vgs lvt current rises faster with temperature than the nfet_01v8's at 0.15 V. Unit cells of W = 1 um, L = 0.25 um hold the drift near 1.7 mV at every process corner.
- The reference settles too slowly after the battery is connected (ref_startup, 2 ms at every corner). Its time constant is its own current over its own capacitance: a 1 x 0.25 um lower unit carries 0.065 pA on 1.58 fF at vref at ss and 0 C, so the lower array has a time constant near 0.85 ms whatever its width. Three attempts, none of which meets the row:
  1. Width scaling (first build): 3.40 ms at ss_cold in the sign-off run, and 4.77 ms once the upper device's p-well junction was on vref (startup bench, signoff sim, schematic, ss_cold). The battery edge couples vref up to about 0.42 V through the p-well, the upper drain and the comparator gates, so vref settles from above.
  2. Faster lower units: a faster lower device reached 1.9 ms with no comparator load but added about 10 mV of drift, and units of 1 x 0.5, 0.42 x 0.25 and 1 x 0.15 um, which carry more current per capacitance, add 12 to 35 mV of vref drift over 0 to 70 C, 70 to 200 mV at the trip (hand sweep of the three process corners). The trim budget allows about 1.3 mV at vref.
  3. An active start-up released just below the final value: vref started 3, 5 and 10 mV below its final value with the storage node already up needs 1.4, 2.4 and 3.8 ms to enter the 1% band, and the reference alone without its off trim units 1.15, 2.0 and 3.2 ms (hand runs of the monitor, ss_cold). Under 1.5 ms the start-up would have to release within about 3 mV of the final value at every code, corner and sample, which is inside the mismatch of any replica that could sense it, so none was built.

  With the comparator's input swap and the reference's deep n-well on vref the figure is 5.61 ms at ss_cold, 0.68 ms at tt and 0.035 ms at ff_hot, and the kick above the final value is 84 to 101 mV (startup bench, signoff sim, schematic). The row stays open.
- The reference runs on 6.3 pA at ss_cold, 89 pA at tt and 1.8 nA at ff_hot. A leak of 0.33, 4.0 and 75 pA drawn from vref moves the rising trip by 10 mV, against 38 pA of kit junction leakage at vref at 70 C, mostly from the lower units' drains and the off segments' sources. The margins are 0.009, 0.11 and 2.0 (signoff sim, schematic, refleak bench), and 0.55 for ss at 70 C (hand run). The default gmin moves the trip by 610, 74 and 4.5 mV, so the monitor benches keep gmin at 1e-15 S. Lower units that carry more current per capacitance (narrower, longer or shorter than 1 x 0.25 um) add 12 to 35 mV of vref drift over 0 to 70 C in a hand sweep of the three process corners. Not fixed.
- The power-good sweep stalled with a time step too small, because the comparator's ready node floated at picoamperes. A pfet then latched ready to vstore (that hold has since been replaced, see the last entry of this section).
- The load switch never turned on at ff_hot: its short-channel turn-off pfet leaked more than the pull-down current. That device is now 2 um long.
- A single 2000 um pass device has no model, as the kit's models stop near 1 mm. The pass device is ten 200 um instances.
- Hysteresis was 128 mV with a full-size hysteresis unit. The unit at L = 12 um gives 89 mV at tt.
- The comparator's bias start kicked vref up by about 50 mV at ss_cold, through the input gates. Moving the input n-wells to vstore made settling worse (6.6 ms), so the kick remains. The hysteresis unit's drain, not its source, is now steered, so pg edges do not disturb vref.
- The start-up hold took over 15 ms at ss_cold with its device's bulk on vss. Bulk on the ready node and a MOS capacitor against the edge kick gave 9.3 ms at ss_cold, 1.1 ms at tt and 42 us at ff_hot, against vref settling of 3.4, 0.19 and 0.04 ms.
- Whole-core power-good sweeps did not finish in 10 minutes: the rectifier's well diodes stall the time step. The pg, pgtrim and startup benches instantiate the four monitor blocks with their wire loads, and the rectifier and limiter, which do not move vstore through 10 ohm, are left out.
- The trim search at ff_hot found no edge: the first code's threshold there is 1.17 V, above the first ramp's 1.15 V top. The first ramp now reaches 1.3 V. The trimmed part's re-measure at 70 C, ff still finds no edge, and the row stays open there.
- With the monitor's p-well to deep n-well junctions added as the kit's pw2dn diode, the idle bench settled on false operating points (the divider at 1.5 uA with a tap at 0.15 V, vref at 7 uV) and its transient did not finish. The kit's model gives a series resistance of 900e-12 ohm per um2 of area, a few picoohms, whose 2e11 S beside a node held by nanoamperes leaves the matrix singular (one pw2dn on a 1 Gohm node fails its operating point in ngspice). The p-wells on nanoampere nodes now use well_pw2dn in `blocks/wells.spice`, the kit's diode with every parameter and corner parameter kept but the series resistance left out. Idle at tt moved from 21.07 to 21.11 nA (signoff sim, schematic).
- The idle bench crawled at ff_hot with the trapezoidal rule, and at tt with gear and a 20 us step. Gear with a 10 us step runs in seconds at both.
- The harvest run at ff_hot and -10 dBm stopped with a time step too small at the first pump node with a 25 ps step. A 20 ps step runs at every corner.
- On a storage node rising from 0 V with the tag loaded, pg followed vstore up to 0.2 V at tt and 0.5 V at ss_cold before it fell (pgramp bench, signoff sim, schematic). With no tail current the mirror holds outa low, which read as above the threshold, and the NOR's short lvt pull-ups leak about 14 times more per square than its pull-downs conduct at Vgs = vstore. vref now drives the mirror's output side, so that outa low reads as below, the NOR's pull-downs have ten times the pull-ups' W/L, and an 80 fF MIM from vstore makes the second stage's output follow a ramp at ss_cold. pg now stays under 0.022, 0.069 and 0.037 V below the falling threshold at tt, ss_cold and ff_hot, on ramps of 50 and 500 V/s.
- A pull-up keeper on the second stage's output (gate on outa, L = 20) moved the rising trip up by 8 to 25 mV and, at a slow ramp, held the second stage half-way, with pg stuck near 0.2 V, in tt sample 3 of the trim search. It was removed, because the MIM and the second stage's own pull-ups hold the node.
- The pg bench counted 18 edges at ff_hot, because the trapezoidal rule rang between the rails at the faster pg edge. The power-good benches integrate with gear.
- At ss_cold the reference's few pA lag any ramp. At 4.5 V/s the pg bench read the rising trip 33 mV high and the hysteresis about 60 mV high, against 0.15 V/s. The pg and trim benches ramp at 0.5 V/s (4 mV high), where the first build's hysteresis unit at L = 16 gave only 62 mV at ss_cold, so it is back at L = 12: 77 mV, 68.5 mV at 3 sigma (pg bench, 30 samples, ss_cold).
- pg chattered with 4 and 6 edges in ss_cold samples 26 and 27, because the hysteresis unit's drain, dumped to vss while pg was low, took its charge from outa at every pg rise. It is now dumped into a quarter-size mirror device that holds it near the level of outa. Every sample gives 2 edges at every corner (pg bench, 30 samples).
- The trim search lost the edge in 18 of 30 runs. Each run swept from 250 mV below to 50 mV above the last code's trip, and a failed measure kept the last value. Each run now sweeps from 0.32 V below to 0.05 V above the last trip, a run without an edge is repeated over 0.45 to 1.45 V, and a lost edge prints an error and no error_mv. With 10 samples no run needed the wide window, and the trimmed error is at most 11.8, 15.9 and 12.8 mV at tt, ss_cold and ff_hot (signoff sim, schematic).
- The rising trip on a ramp from 0 V is 1.071 V at tt and 1.431 V at ss_cold at 500 V/s, and 1.075 V at ss_cold at 50 V/s, against 1.02 V (pgramp bench, signoff sim, schematic). The reference and the divider lag the ramp through their wells on the deep n-well at vstore. The reference and divider alone read vref 25 mV high at ss_cold at 50 V/s (0.170 against 0.145 V) and 83 mV high at 500 V/s, where vdiv also reads 34 mV high. With the reference's deep n-well tied to vref instead, vref reads 11.5 mV high at 50 V/s (hand runs, ss_cold). The comparator adds under 4 mV. The reference's deep n-well is now on vref, which gives 1.004 V at ss_cold at 50 V/s and 1.015 V at tt at 500 V/s, but 1.319 V at ss_cold at 500 V/s, where the start-up hold, which waits for the slow reference, still holds pg when vstore passes 1.02 V (pgramp bench, signoff sim, schematic). That case stays open with ref_startup. The deep n-well's junction to the substrate adds 13 pA at 70 C to the leakage at vref (refleak bench, 51 pA in all).
- Moving vref to the mirror's output side lengthened the reference's settling at ss_cold from 4.77 to 5.34 ms and raised the idle current at ff_hot from 181 to 202 nA, because the second stage now conducts while pg is high (startup and idle benches, signoff sim, schematic). The cause of the slower settling was not isolated further.

- With pump tiles of 42 um instead of 60 um, the idle bench at ff_hot did not finish in 10 minutes, and a rectifier-alone run at Va 0.55 V ran for over 15 minutes. With no RF, n2 is held by nanoamperes, and the kit's pw2dn on device 3's p-well has the same picoohm series resistance as in the monitor. It is now well_pw2dn too, and idle at ff_hot runs in seconds (202 nA, signoff sim, schematic).
- The reference's largest trim step was 30.35 mV referred to vstore at ff_hot, against 30 mV, between codes 0 and 1, where seg0 added 8 units to a base of 56 (reference_trim bench, signoff run of the reference configuration, extracted; 30.34 mV on the schematic). Each step is about n kT/q times the log of the ratio between neighbouring widths, so it grows with absolute temperature, and binary segments over a fixed base put the largest ratio at the first code. The range of 3.14 to 1 also covered only about plus and minus 114 mV at 27 C. `design/trim_segments.py` now searches the base and the four segments in whole units for the smallest largest ratio over at least 3.34 to 1 within the 176 units, and takes a base of 52 with segments of 7, 15, 32 and 68 (largest ratio 68/59 = 1.136, range 3.35 to 1). Each segment exceeds the sum of the smaller ones, so the codes stay in width order. The search also spreads each segment over the array point-symmetric about its centre. The largest step is now 29.09 mV at ff_hot (25.73 mV at tt, 23.41 mV at ss_cold) and the range at 27 C at least 241.6 mV (reference_trim bench, sign-off run of the reference configuration on f60cc4d, extracted). The trimmed error at 3 sigma over 30 samples is at most 25.8 mV at ss_cold (pg_rise_trimmed_3sigma, the same run).
- On the whole core as drawn, the trimmed threshold at 3 sigma over 30 samples read 31.67 mV at ss_cold against 30 mV (pg_rise_trimmed_3sigma, the project's CI run of 6b0fd56, extracted; 25.8 mV on the separately extracted blocks). The flat netlist draws other mismatch values from the same seeds, and the row had no margin for that: at ss and 27 C a step between codes is up to 39 mV with mismatch (codes 0011 and 0100, samples 12 and 29), so the trim leaves up to 19 mV at 27 C, and the trimmed trip drifts up to 11 mV lower at 0 C and 16 mV lower at 70 C. A statistic of mean plus 3 sigma over a residual spread so evenly reads above its largest sample (27.1 mV). The drift lies below the 27 C value at 0 C in 86 of 90 samples at the three corners, so the trim now aims at 0.903 V at 27 C, and the error is still measured from 0.90 V. The row then read 26.40 mV at ss_cold, 20.06 mV at tt and 26.33 mV at ff_hot (was 23.49 mV there), and the every-sample row at most 17.65 mV (pgtrim, signoff sim at each corner, whole core extracted). The trim benches now run the monitor as drawn in the core (CI time, below), whose netlist draws other samples again: 16.91, 18.72 and 25.72 mV at tt, ss_cold and ff_hot, largest sample 26.37 mV at ff_hot (sign-off run of 2a4596a). The margin stays small and moves with the samples by several millivolts; the architecture's fallback, geometric segments behind a static decoder, would halve the largest step.
- The first drawn reference failed DRC (li.3, and Magic's licon.9 with psdm.5a) because each row's substrate strip sat 0.205 um from the gate contacts of the row below (signoff run of the reference configuration, drc). The strips moved 40 nm away from that row and their li was narrowed to 0.18 um.
- The first drawn comparator read a hysteresis of 19.2 mV at vdiv at tt against 14.7 mV on the schematic (comparator_trip bench at 1 V/s, signoff run of the comparator configuration, extracted). Its hysteresis unit was drawn as two 1 um fingers, one in each row of the input pair, and the narrow-width shift of the lvt pfet alone gives 18.9 mV (hand run, schematic, tt). The unit is one 2 um finger again, with a dummy of its size in the other row.
- The drawn comparator chattered at its falling edge on slow ramps at ss_cold, with 8 edges at 0.25 V/s and 12 at 0.1 V/s against 4 (comparator_trip bench, hand runs, extracted). Long parallel met2 tracks in the order of first use coupled pgb to nbias by 7 fF and pg to below by 15 fF, so each pg edge kicked the bias of the second stage while its output sat at the first inverter's threshold. The rows are right-aligned to shorten the logic tracks, and rail tracks separate nbias, sense and vref from the logic nets, which leaves under 0.01 fF from pgb to nbias. The bench gives 4 edges at 0.02 V/s at every corner.
- At ss_cold the comparator's picoampere bias lags a vdiv ramp, so 1, 0.25 and 0.1 V/s read a hysteresis of 17.7, 13.3 and 12.1 mV at vdiv (comparator_trip bench, hand runs, extracted). The bench ramps at 0.05 V/s, within 0.3 mV of 0.02 V/s.
- On the extracted core at ss_cold, pg rose to 0.150 V below the falling threshold at 500 V/s and the rising trip at 50 V/s read 1.0295 V, against 0.1 and 1.02 V (pgramp bench, hand runs on the ss_cold deck, extracted). The drawn comparator coupled pg by 12.2 fF to below and 11.7 fF to pgb, which follow the storage node while pg is held low, and vref by 11.5 fF to tail. Its 41 fF of wiring on outa also delayed the trip. pg and vref now run between vss tracks and vss spines, and the lower input row is flipped onto the upper row's drain tracks, so that no gate track crosses the tail well, which encloses its diffusions by 0.2 um. The mirror, the second stage and the steering switches sit next to the spines in 8 um fingers. That leaves 0.35 and 0.72 fF from pg to below and pgb, 5.7 fF from vref to tail and 23.6 fF on outa, and the bench reads 0.056 V and 1.0151 V (same runs).
- With fcs set on well_ps2dn (Rectifier and matching network, Time step too small at rf), which the reference's deep n-well also uses, pg_rise_trimmed moved from 19.55 to 19.99 mV at ss_cold sample 6, and other samples of the ten by up to 0.3 mV (pgtrim, signoff sim at ss_cold, extracted). A constant fcs gave the same 19.99 mV as the temperature expression, and a reverse-biased diode of that model gives the same current, capacitance and charge with or without it (hand operating points). The cause was not isolated further, and the row keeps 10 mV of margin.
- pg did not keep up with a falling store. With the battery removed while the tag drew 1 mA from its 1 uF, vstore fell at about 1 V/ms, and pg fell 60 us after vstore passed the falling threshold at ff_hot (at 0.76 V), 525 us after it at tt (at 0.48 V), and never at ss_cold, where it followed vstore down to 0.02 V (pgfall bench, extracted). The comparator's bias comes from vref and is a few picoamperes to about 1 nA at ss and 0 C, too little to slew the mirror's 16 x 4 um gates in a millisecond, and the slow ramps of the pg bench never showed it. A plain tenfold bias would have broken the idle current at ff_hot, where the comparator draws about 17 times its tt current. The comparator now has a fall boost: an 85 x 85 um MIM from vstore pulls a source node below vss while the store falls, and a device with its gate on vref then draws up to C dV/dt from the bias node, about 14 nA at 1 V/ms. The mirror is 8 x 2 um, and an 8 x 8 um MIM couples vdiv to vstore so that a falling store moves vdiv ahead of vref. pg now falls 20.1 mV above the slow-ramp falling threshold at tt, 43.3 mV below it at ss_cold and 19.2 mV below it at ff_hot, against 50 mV (pgfall bench, sign-off run of f60cc4d, extracted). Variants tried on the schematic at ss_cold: the 8 x 2 um mirror alone gave 39.2 mV, with the 85 um boost 32.7 mV and with a 100 um boost 31.8 mV. The boost's clamp device at half width gave 44.5 mV, because the source node then rests higher and the boost idles lower. A 20 x 20 um vdiv MIM gained only 2 mV. Tail devices of 0.5 x 2 um gave 24.8 mV but let pg rise to 0.65 to 0.71 V below the falling threshold on the pgramp bench, and a 24 x 24 um vdiv MIM also let it rise above 0.1 V there. Removing the extracted wiring of single nets from the comparator at ss_cold lowered the lag by 7.2 mV for nbias, 7.1 mV for sense and 2.4 mV each for outa with outb and for the logic nets (hand runs of the pgfall deck, extracted, on an earlier build with a 46.3 mV lag).
- A mirror of 4 x 2 um, which sped up the fall further, raised the untrimmed rising trip's sigma at ss_cold to 25.8 mV on the schematic and 31.6 mV extracted, where the 3 sigma low end read 0.7789 V against 0.78 V (pg bench, 30 samples). Two fingers of 2 x 2 um gave 32.8 mV and two of 4 x 2 um 27.0 mV on the schematic. One 8 x 2 um finger gives 21.9 mV on the schematic, and the row holds.
- The fall boost costs the rising side and the idle current. Its device conducts at rest, so the comparator's bias is higher, and the core's current with no RF at ff_hot rose from 208 to 282.8 nA against 300 nA, which also takes the -10 dBm charging current at ff_hot from -0.131 to -0.205 uA. Its 20 um2 gate adds to the capacitance on vref, and the reference's settling at ss_cold rose from 8.66 to 9.51 ms, while its peak above the final value is 44.8 to 68.1 mV against 50.7 to 58.4 mV before. The 50 V/s rising trip at ss_cold moved from 1.018 to 0.998 V, and the hysteresis at 3 sigma at ss_cold from 60.6 to 59.7 mV (sign-off runs of c432d27 and f60cc4d, extracted).
- The 500 V/s ramp bench read a rising trip of 1.029 V at ss_cold, which looked like a fix of the 1.372 V before. It was a pulse: pg rose at 1.029 V while vref was still rising from its start-up, fell 41 us later at 1.049 V once vref had overshot to 0.229 V (0.216 V settled) above vdiv, and rose for good at 1.306 V (pgrate bench at 500 V/s, hand run with the inner nodes saved, extracted). The comparator, biased from a vref that is still starting, decides late on an overdrive that has already reversed. The ramp benches now take the last rising edge as the trip and count the rising edges, and the own row pgramp_one_rise asks for one. Both it and pgramp_rise_500 stayed open with ref_startup, because the start-up hold released before the slow reference had settled at ss and 0 C. With the hold of the next entry, the 500 V/s ramp gives one edge at every corner.
- The start-up hold was skipped whenever the store rose abruptly. With the battery's contact closed again through its 10 ohm after an outage under the tag's 1 mA, pg gave two rising edges at tt after a 1 ms outage, and the hold released 9 us after the return at ss_cold (reconnect bench, hand runs on the former hold, whole core extracted). At ss_cold it was skipped on the startup bench's 1 us edge from rest as well: ready stood at 0.90 V 1 us after the edge, and pg pulsed high from 0.62 to 0.65 ms, just after vref had risen past vdiv. The cause was the ready node's coupling to vstore: its p-well junction on a deep n-well at vstore, the zero-Vgs device's drain junction and overlap, and 46 fF of extracted wiring and well capacitance to vstore. A step lifted ready to about 0.4 of the step, against the inverter's threshold near 0.45 of it, and the keeper pfet, whose gate notready had not yet risen, latched ready high. A slow edge gave the inverter time to raise notready first. The zero-Vgs device carries about 0.03 pA per um at ss and 0 C, so no sizing of it reaches a hold of a few ms with the coupling well below the threshold. The hold is now a node, wait, that a 10 x 10 um MIM lifts with every fast rise of the store, and that an lvt device at Vgs = vref draws down through a detector. No latch holds the state, so a rise cannot set it, and the device that draws wait down also holds it near -0.15 V while the store collapses, so that the return lifts it again. From rest the hold releases after 0.14 ms at tt, 1.3 ms at ss_cold and 15 us at ff_hot, and after the returns of the reconnect bench after 7 to 9 us at tt and 0.8 to 1.1 ms at ss_cold. At tt and ff_hot the return lifts vref, which speeds the hold's device, so that hold is short there, and pg waits for the comparator, which reads below while vref is above vdiv. After the 1 ms outage at ff_hot the store stays at 0.35 V, where the reference keeps running, and the hold does not arm. The reconnect bench gives one rising edge after each return at every corner (signoff sim, and the sign-off run of eb8c6d0), and at ff and 0 C and ss and 70 C (signoff sim). On the ramps the hold releases at 0.43 V at tt at 500 V/s, at 0.52 V at ss_cold at 50 V/s, and at 1.20 V at ss_cold at 500 V/s, where pg now rises once, at 1.29 V (pgrate deck, hand runs with the hold's node saved, extracted). Trials on the way, each on the extracted core with the new devices added to its netlist: a MIM that bootstraps notready to vstore with the old ready node still left the hold skipped after the returns at ss_cold; ready charged from a pfet on the comparator's bias reached 0.42 V within 55 us after the 3 ms outage at ss_cold, because the fall boost had pulled that bias to -0.21 V; wait without a gate capacitor on ready let ready follow a return to 0.46 V at tt, and pg pulsed high for 60 ns; a 6 x 6 um wait MIM, with the 40 fF of drawn wiring on wait, lifted wait only to 0.46 V after the 1 ms outage at tt, and pg gave two edges there. A clamp device on wait changed no figure, because the sink already holds wait near -0.15 V, and was left out.

## Load switch

- Ten 200 um pass sections at L = 2 dropped 66 mV at 1 mA at ss_cold, against 50 mV, and leaked 0.26 uA into the discharged tag at ff_hot (switch bench, signoff sim, schematic). The on-resistance at ss_cold times the off current at ff_hot is 15.6 uV for this device at L = 2, and both rows need under 15 uV, so no width meets both. A stack of two gives 14.1 uV because L = 2 has almost no DIBL, and L = 8 gives 12.0 uV at 20 times the gate area. The pass device's n-well is now released from vstore while pg is high and held 0.31 V below it at ss_cold by a 0.1 nA string, which gives 46.0 mV at ss_cold and 0.273 uA at ff_hot with 2100 um (switch bench, signoff sim, schematic).
- The first drawn load switch failed LVS with four pass devices against three (signoff run of the loadswitch configuration, lvs) because the gate spine stopped at the MIM strap's via stack, below the top row's gate bar. It failed DRC as well (met1.2 and diff/tap.10): the via pad on the vstore island's tap left a 0.125 um notch beside xwup's source link, and the island's n-well enclosed its tap by 0.1 um. The spine now reaches the top row, the notch is filled, and the tap sits 0.3 um inside its n-well.

## Layout

- The first drawn rectifier failed LVS with one storage tile unconnected, because the met3 bus of n2 stopped short of the left column's strap, and failed DRC on met3 spacing and the 0.24 um2 met3 minimum area at its via stacks (signoff run of the rectifier configuration). The bus now reaches both n2 columns, and the via helper keeps the long side of a landing, so that every met3 and met4 pad clears the minimum area.
- The first drawn divider failed the KLayout deck's lvtn.2 and nsdm.1 spacing between each end dummy and its neighbour, 0.6 um apart (signoff run of the divider configuration). The gap is now 0.8 um.
- On the extracted core the 50 V/s ramp's rising trip read 1.0295 V at ss_cold against 1.02 V, and 1.004 V on the schematic, and the highest pg below the falling threshold read 0.150 V against 0.1 V, and 0.069 V on the schematic (pgramp bench, signoff sim, ss_cold, extracted). The reference's upper device coupled vstore to vref by 19.4 fF through its metal source and drain strips and a source bus beside its drain bus, which a rising store pushes into the reference's picoamperes. In the comparator, pg ran beside below and pgb (12.2 and 11.7 fF), which rise with vstore while weak pull-downs hold pg, and vref ran beside tail and vdiv. The upper device's columns now stay on li, its sources join the gate bar and only its drain bar runs below it (9.5 fF), and the comparator runs pg and vref between vss tracks (pg to below 0.35 fF). The trip is now 1.018 V and pg 0.056 V at ss_cold (pgramp bench, signoff sim, ss_cold, extracted), so the trip keeps only 2 mV of margin.
- Once the limiter was simulated from its layout, its planted bulk fault (the sense device's n-well on the gate in the schematic) no longer raised the battery current with no RF, and the whole sign-off failed its faults check (signoff run of the core, extracted). The slip now changes only the LVS schematic, so the fault moved to the limiter's own configuration, where LVS catches it.
- The first drawn whole core failed LVS with vstore and vss shorted, because the met4 riser that fed the reference's vstore pin crossed the met4 vss strip over vdiv, and then with the divider's top device apart from vstore, because the channel's vstore strip stopped 3 um short of the divider's riser. DRC found the divider's and the reference's deep n-wells 6.3 um apart at most by rule and closer as placed, met3 pads of via stacks under 0.24 um2, and the rectifier's ground strap 0.38 um from the rf plate where wide met4 needs 0.4 um (signoff run of the top's configuration, DRC and LVS). The reference's vstore now rises on met3 under the vss strip, the vstore strip reaches the divider, the divider moved 3 um away from the reference, the stacks carry 0.5 um met3 pads, and the strap clears the rf plate by 0.47 um.
- Once the benches ran the whole core's flat extraction, the refleak post-processing found no reference devices, because it picked them by their path (xmon.xref.) and the flat netlist renumbers them (signoff sim of refleak, tt). It now reads the core's netlist beside the run and takes as the reference's the devices with a drain or source on vref or on a net of the reference's own; the margin reads 0.09045 against 0.09047 on the separately extracted blocks.
- The model's planted fault tied the limiter to rf in the core's netlist alone. With the core drawn, that netlist is the top's LVS schematic, so the slip would stop the extraction instead of reaching the model's agreement (signoff extract of the top on the patched netlist). The fault now carries the slip in the drawing as well, the limiter's bus fed from the rf pin, and LVS passes on it; at tt the model's error reads 19.96 pp against 3 (signoff sim of the model bench on the patched copy).

## Model

- The first model bench failed its own testbench at ss_cold, because the charging current fell by 0.08 nA as Va rose from 0 to 0.45 V (model bench, signoff sim, ss_cold, extracted). Below conduction a 0.5 us run from the 0 dBm pump levels gives a transient current, and the pump nodes reach their rest levels only over milliseconds, through leakage. A run started from the operating point read -0.45 nA at 0.45 V, further from the rest value of -0.013 nA. The table now takes the operating point with no RF as its Va = 0 point and starts the transient runs at 0.5 V, where the rectifier conducts (4 nA at ss_cold). The testbench passes at every corner (model bench, signoff sim, tt, ss_cold and ff_hot, extracted).
- With vstore set at its declaration and never changed, the first model kept pg low forever, because its power-on detector woke only on a change of vstore (a testbench with fixed inputs, Icarus). The detector and the operating point are now also evaluated once at time 0, and `tests/cases/model/constant_inputs_tb.sv` holds the case.
- The model's table reader first used `continue` and SystemVerilog strings for `$fgets`, which the Debian package of Icarus (12.0) rejects, while the 13.0 build on this machine takes them. It now reads lines into a packed vector and skips blank lines without `continue`, and compiles with both.
- A tag's own testbench (1 uF store at 0 dBm, 0.1 mA once pg is high, then +10 dBm and -20 dBm) saw the store rise to 3.7 V in 20 ms (Icarus, tables of tt). The rectifier's and limiter's tables ended at 1.1 V, so above it the rectifier's current held at its last row's value and the limiter's at 25 nA, and nothing clamped; on the same testbench with its +10 dBm phase, the store reached 30.8 V. The tables now run from 0.5 to 1.8 V for the rectifier and to 2.1 V for the limiter (a DC sweep of the limiter alone, which matched the battery runs within 0.5% at 0.9 to 1.1 V), and rows 0.4 V apart are read at Va shifted by a quarter of the difference in storage voltage, which keeps the table's cost. The store now peaks at 1.599 V at +10 dBm on that testbench, and the model's clamp lies 3.6 to 6.9 mV below the transistors' at the three corners (make model-clamp).
- One operating point took 10.5 ms in Icarus (make model-speed), about 60 s for 6000 points. The network's functions called one another for each real and imaginary part, so each trial recomputed every impedance many times, the solver took 40 halvings of the whole Va span, and each look-up recomputed the table's slopes. The network is now worked out in one pass, the slopes once when the table is read, and the solver takes regula falsi from a bracket around an estimate from a grid of solutions: 0.17 to 0.20 ms, with about four evaluations of table and network a point at about 30 us each in Icarus. The 0.1 ms that a tag's simulation at 1 us steps needs is not reached and stays open (model_speed); warm starts from the last solution would halve the evaluations but make the outputs depend on the path, which the model's testbench forbids (the same inputs must give the same outputs after RF and the store are removed and restored).

## CI time

A clean-clone `.ci/run` of commit 4629665 took 49 minutes and 331 CPU minutes on 8 cores, which a 2-core machine would run in about 170 minutes against CI's 120. The thirteen harvest runs took about 700 s each, the three clamp runs about 600 s, and the model bench about 23 CPU minutes a corner, rerun at every corner by its planted fault. Each lever below was measured before and after, and none dropped a row, corner or sample.

| Lever | Before | After | What it moved |
|---|---|---|---|
| Harvest from zero-drift pump levels, 8 periods of start-up and three windows of 100 periods (0.34 us) in place of 1.2 us from fixed levels | 1.2 us, 20 ps step, default reltol: 28.085% and 19.4 dB at tt, 0 dBm (hand run, extracted, 290 s beside seven others) | 0.34 us after 4 to 7 search runs, 40 ps step, reltol 1e-4: 28.036% and 19.7 dB at tt (sign-off run of c432d27), about 3 minutes a run beside seven others | The efficiency by 0.05 pp, all of it from the 40 ps step at reltol 1e-4 (28.032% against 28.085% at 20 ps on 1.2 us runs, hand runs); at the default reltol 40 ps moved it by 0.006 pp, but the default reltol misplaces the low-power currents (Rectifier and matching network, Low-power charging current from a transient). eff_0dbm at ss_cold, 0.9 V moved from 25.13% to 25.08%. |
| Clamp run of 0.8 us at 40 ps in place of 2 us at 20 ps, windows from 0.4 us | 1.7202, 1.4603 V at ss_cold and ff_hot, 9.0 minutes a run (signoff sim, extracted) | 1.7200, 1.4598 V, 2.7 minutes a run | Under 1 mV; the storage node settles within 0.4 us at every corner and moves by under 0.1 mV a microsecond after. The peak forward well current, which no row judges, moved from 1.80 to 2.08 mA at ss_cold and from 4.05 to 4.31 mA at ff_hot; its cause was not isolated. |
| Model bench: rectifier-alone points from zero-drift levels for 0.34 us at 40 ps and reltol 1e-4 in place of 0.5 us at 20 ps from the 0 dBm levels, and the whole-core run as the harvest bench's | about 23 CPU minutes a corner; model_agreement 0.53, 0.24, 0.86 pp | 12.6 CPU minutes at tt (signoff sim, two runs at a time); model_agreement 0.48, 0.20, 0.79 pp at tt, ss_cold, ff_hot | The 0.5 V points now settle: table_unsettled_max_na reads under 1 uA at every corner, in each case at a 1.15 V point that carries 1.2 to 2.1 mA. |
| Fewer rectifier points in the model tables | 11 Va points a storage voltage | not taken | Dropping 0.55 and 0.65 V left model_agreement at tt unchanged but moved the model's charging current at -8 dBm by 5% (tables of tt, Icarus). |

The clean-clone run of c432d27 took 29.7 minutes and 138.5 CPU minutes, and later ones of fa4f456 and 5f5c619, with the same figures, 34.7 minutes and 159.8 CPU minutes and 35.3 minutes and 165.0 CPU minutes. The run of f60cc4d, with 30 trim-search samples a corner for the trimmed row at 3 sigma (90 pgtrim runs in place of 30), took 22.3 minutes and 135.6 CPU minutes (README, Running it).

Drawing the whole core put every harvester bench on its flat extraction, and the clean-clone run of 9a42e19 took 31.5 minutes and 194.6 CPU minutes, over the budget of 180. The power-good, trim and leakage benches had run the four monitor blocks alone, and now ran 670 devices in place of 527: a pg run at tt took 9.3 s of ngspice against 4.1 s, with the same 976 time points and about the same iterations, all of the difference in the devices' load time (hand reruns of the decks, ngspice rusage). The model bench's rectifier points took 13.2 s each, of which the zero-drift search of 4 to 8 runs of 70 ns is the larger part. Each lever below was measured, and none dropped a row, corner or sample.

| Lever | Before | After | What it moved |
|---|---|---|---|
| The pg, pgtrim and refleak benches on the monitor as drawn in the core (`meeva_monitor`, the top cell's own drawing less the rectifier, limiter and rf), since they hold the storage node from a source with no RF | 9.3 s of ngspice for a pg run at tt on the whole core | 5.1 s | At tt the rising trip read 0.9107 V against 0.9111 V, the hysteresis 87.35 against 87.8 mV and the leakage margin 0.09047 against 0.09045 (signoff sim). The mismatch rows draw other samples (Power-good monitor, above). |
| Model bench: rectifier points measured over three windows of 30 periods after 8 of start-up, in place of 100, once their zero-drift search has run | 338 ns a point after the search, 13.2 s of ngspice for one point alone (hand rerun) | 108 ns a point, 11.2 s on average beside another run (signoff sim at tt) | model_agreement 0.484 pp at tt in both (signoff sim); the bench took 11.5 CPU minutes at tt. |
| Trim search at 0 and 70 C from 0.18 V below to 0.06 V above the trimmed trip, in place of 0.25 V below and 0.1 V above | 0.35 V of ramp at 0.5 V/s | 0.24 V | The largest hysteresis of any sample is 127 mV and the trimmed trip moves at most 16 mV from 27 C, so pg still starts low; no run needed the wide window. |
| Model solved by regula falsi on slopes set once, with the network's impedances in one pass, in place of 40 bisections over functions that recomputed them | 10.8 ms a point in Icarus (make model-speed) | 0.27 ms | The model's testbench took 21 s and now under a second, at each corner of the model bench and its fault and in make model; its figures are the same to the printed digit. |

The clean-clone run of 2a4596a took 28.9 minutes and 173.2 CPU minutes, and that of 7e481c3, with the model's storage range at the same table cost, 24.8 minutes and 157.9 CPU minutes (README, Running it).

## Measurements

- The moderate-inversion efficiency of the reference paper's equation (28), as printed, grows without limit as Va rises. The code uses the ratio of the output power (26) to the input power (27), which reaches (32) at the conduction edge.
- The closed forms of Appendix A lose all precision within 1e-8 of the conduction amplitude, where the efficiency read -2. Near the edge the code integrates the defining integrals numerically.
- ngspice's default 9 digits in `wrdata` resolve only 1 ps at 300 us, so that close time steps printed as equal. The decks set numdgt to 12.
- The settling estimate read infinity on a settled 0 dBm run at ff_hot and 1.1 V, where the window means differ only by the simulator's scatter. Steps below 0.05% of the mean are now taken as scatter.
