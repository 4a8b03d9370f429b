Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. A second reading of the plan added three cases (C1 to C3), a second round after the first build added S1 to S5, and a third round after the drawn core added D1 to D7. D8 came from a run of the drawn core. Each finding below names the failing case, its severity, what was done and the test or run that covers it. A finding whose row is still unmet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A battery-loaded Dickson gives about 1.04 (Vo/2N)/Va, so a rectifier efficiency of 0.42 at Va 0.80 V is out of reach, and nfet_01v8_lvt at L = 0.15 um has a high threshold.
     - blocks eff_0dbm_typ
     - Length and width are sweep variables, bulk is tied to gate and drain, and Va_opt is taken where a network matched to the rectifier, with its loss counted, delivers what the rectifier takes. The chosen width lets a series inductor and shunt capacitor absorb C_in. The sweep confirmed the finding: the best schematic point is 28.3% at tt, and the row stays open after three recorded attempts (``doc/failures.md``).
     - ``make design``; harvest at tt, 0 dBm
   * - R2
     - With the network fixed at 0 dBm, the rectifier sees only about 0.6 of its matched amplitude at -10 dBm, so the charging current falls far short of 2 uA.
     - blocks icharge_m10dbm
     - The sweep reads -10 dBm at tt and ss_cold for every candidate, and 0 dBm is served first. The row stays open with its figure.
     - ``make design`` table; harvest at -10 dBm, every corner
   * - R3
     - A source body tie forward-biases the drain junction at each reverse peak, and the last device's p-well rises above a deep n-well on vstore.
     - process risk
     - Bulk on gate and drain for every pump device. Deep n-wells of devices 2 and 3 on vstore, device 4 in its own deep n-well tied to its p-well. The well junctions are the kit's pw2dn and ps2dn diodes in the simulation wrapper ``blocks/harvester.spice``, at drawn areas.
     - clamp prints the largest reverse well current; harvest runs carry the diodes
   * - R4
     - Four binary bits around code 8 span only a 15/8 width ratio, about 70 mV, and the width trim grows with absolute temperature.
     - blocks pg_rise_trimmed
     - Divider ratio 6, pfet input pair, width range near 3.4 to 1 with the untrimmed code at its geometric middle.
     - pgtrim prints the code 0 and code 15 thresholds and the largest step
   * - R5
     - A 25 to 50 ohm switch into a discharged 1 uF pulls vstore below the falling threshold, so pg chatters.
     - degrades function
     - Slew-limited turn-on of at least 0.25 ms. The pg bench loads vout with the tag.
     - pg prints pg_edges; own row pg_edges
   * - R6
     - The limiter window as first written was narrower than the sense stack's spread.
     - degrades margin
     - The window is bounded by leakage at ff_hot and by the clamp level at ss_cold.
     - clamp at every corner; idle at ff_hot (own row)
   * - R7
     - Output power taken at 1.0 V while the battery runs at 0.9 or 1.1 V misstates the efficiency by 10%.
     - wrong figure on a binding row
     - Output power is the battery's source voltage times its mean current.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` at 0.9 and 1.1 V
   * - R8
     - The slow-corner budget was written at 1.1 V, but 0.9 V is the worst battery.
     - degrades margin on eff_0dbm
     - ss_cold runs at 0.9 V beside tt from the first build.
     - harvest at ss_cold, 0.9 V
   * - R9
     - Pump nodes settle over tens of microseconds at low power, which sets the sign-off time.
     - process risk
     - Pump nodes start from the levels of a zero-drift search in the deck, every harvest run prints what is still to settle from three equally spaced windows, and each bench sets its minutes.
     - harvest prints unsettled_pct; own row harvest_settled
   * - R10
     - Subthreshold bias grows about 17 times from tt to ff_hot, which could cancel the -10 dBm output.
     - blocks icharge_m10dbm at ff_hot
     - The core's no-RF current at ff_hot and 1.0 V is budgeted under 0.3 uA.
     - own row ibat_idle_ff_hot
   * - C1
     - A fast battery step to just below the rising threshold lets vdiv pass vref while vref is still settling, so pg latches high.
     - degrades function
     - The comparator holds pg low after every fast rise of the store until a node lifted by the rise has been drawn down by a device biased from vref. The startup bench runs a second monitor on a 0.85 V battery, inside the hysteresis band at every corner.
     - startup prints pg_high_ms; own row startup_pg_low
   * - C2
     - Two successive 100-cycle windows cannot see a pump time constant of 20 us, so an unsettled run reads as settled.
     - wrong figure on a binding row
     - Three equally spaced windows over the run, and an Aitken estimate of what is still to settle. A 0 dBm run that still has more than 2% to settle fails its own row. At -10 and -15 dBm the charging current is near zero, so settling there is judged in nanoamperes after a zero-drift search of the pump levels (D2).
     - harvest prints unsettled_pct; own row harvest_settled
   * - C3
     - A part near the edge of the untrimmed range needs a large correction whose temperature growth and half step exceed 30 mV.
     - blocks pg_rise_trimmed for edge parts
     - The trim's base and segments (52 units, then 7, 15, 32 and 68) come from a search that minimises the largest ratio between adjacent widths, so the largest step is about 29 mV at ff_hot and the range 3.35 to 1. The trimmed error is judged at 3 sigma over 30 samples at every corner, beside the row on every sample of 10.
     - pgtrim prints step_max_mv; own row pg_rise_trimmed_3sigma; reference_trim at every corner
   * - S1
     - The reference's own capacitance on vref, about 330 fF, with the upper p-well's 80 fF, sets a settling floor near 2 ms at ss_cold even with every comparator gate off vref.
     - blocks ref_startup
     - Measured with the monitor's wells: 5.6 ms at ss_cold, 0.68 ms at tt, 0.035 ms at ff_hot. No active start-up was built: an ideal one released 3 mV below the final value still needs 1.4 ms at ss_cold (hand runs), and a release that close is inside the mismatch of any replica. Faster lower units add 12 to 35 mV of drift. The row stays open with three recorded attempts (``doc/failures.md``), and the 500 V/s ramp's rising trip with it.
     - startup at every corner (settle_ms, pg_high_ms, vref_overshoot_mv); pgramp (vrise_500_v)
   * - S2
     - The met3 bottom plates of the pump tiles sit on n1 and n3, about 55 fF a 60 um tile, as large as the rectifier's own input capacitance, and were not simulated.
     - blocks eff_0dbm on the extracted core
     - The plates were estimated loads on the schematic, scaled with the MIM corner, and the width, the tile size and the network were re-derived with them: 38 um tiles, W = 144 um, 21.5 nH and 0.015 pF give 25.0% at ss_cold with a 0.9 V battery and 28.0% at tt (harvest bench, schematic). The drawn tiles' plates are now in Magic's extraction, and the estimates stay only in ``design/schematic_loads.spice`` for the design scripts. Magic counts each well as a linear 120 aF/um2, which the top level's kit diodes carry too, so ``blocks/wells.spice`` cancels that part over the drawn areas. The extracted core gives 25.13% at ss_cold with a 0.9 V battery and 28.08% at tt (sign-off run, extracted).
     - ``make design``; harvest at every corner, extracted
   * - S3
     - A model tabulated against available power with 0 dBm left out misses the efficiency peak by about 3 pp.
     - blocks model_agreement
     - The model tabulates the rectifier alone against Va and storage voltage (charging current, first-harmonic conductance and capacitance) and solves the L-section, bond wire and pad for Va itself.
     - model bench at every corner (eff_error_pp, row model_agreement)
   * - S4
     - A model bench of whole-core runs, one per table point, takes about 2 hours a corner.
     - process risk
     - Rectifier-alone runs for the tables, each from its zero-drift pump levels, and one whole-core run for the comparison. The bench's time is in the README's table of CI time.
     - recorded run times of the model bench; CI time
   * - S5
     - The monitor's well diodes were planned for the top level only, so the pg, trim and start-up benches would judge the monitor without them.
     - wrong figure on ref_startup and startup_pg_low
     - The wells of the reference's upper device and the divider are in the simulation wrapper ``blocks/harvester.spice`` beside the drawn core's LVS schematic, with the rectifier's and the load switch's; the ramp and start-up benches run the whole harvester, and the pg, trim and leakage benches, which hold the storage node from a source with no RF, run the monitor as drawn in the core with the same well lines (``blocks/monitor.spice``). The kit's pw2dn has a series resistance of a few picoohms that leaves ngspice's matrix singular on nanoampere nodes, so those p-wells use the kit's model less that resistance (``blocks/wells.spice``).
     - pg, pgtrim, pgramp, startup and refleak at every corner
   * - D1
     - The thirteen harvest runs alone cost 152 CPU minutes, so with the model bench and its fault a clean-clone run took 331 CPU minutes, about 170 minutes on a 2-core machine against CI's 120.
     - process risk
     - Budget of 180 CPU minutes for the whole ``.ci/run``. Harvest runs start from zero-drift pump levels and last 0.34 us at a 40 ps step, the clamp run 0.8 us at 40 ps, and the model's rectifier points start from zero-drift levels too. Each lever was measured before and after (``doc/failures.md``, CI time). Fewer model table points were tried and not taken.
     - ``time .ci/run`` on a clean clone: 29.7 minutes and 138.5 CPU minutes on c432d27, 34.7 minutes and 159.8 CPU minutes on fa4f456, 35.3 minutes and 165.0 CPU minutes on 5f5c619 (README, Running it, with the table by bench)
   * - D2
     - Below conduction the pump nodes settle over tens of microseconds, so a relative settling rule either never passes or passes on noise, and the -10 dBm figures were transients.
     - wrong figure on icharge_m10dbm and the -15 dBm stretch row
     - A zero-drift search in the deck (``benches/pump_search.spice``) and the whole core run from its levels; settling judged in nanoamperes against 2% of the row's limit, and the charging current held against minus the no-RF current. The model's rectifier points use the same search. The search also exposed that the default reltol misplaced the low-power battery current by 9 to 21 nA, so the decks set 1e-4.
     - harvest at -10 dBm at every corner and -15 dBm at tt; own rows harvest_settled_low_power, harvest_settled_low_power_m15dbm, harvest_above_no_rf, harvest_above_no_rf_m15dbm
   * - D3
     - The evenly spaced trim kept a 3.14 to 1 width range, which covers only plus and minus 114 mV at 27 C.
     - degrades the trim range
     - The searched segments (``design/trim_segments.py``) span 52 to 174 units, 3.35 to 1, and reference_trim prints the thresholds of the lowest and highest widths at 27 C at every corner: the range is 241.6 mV at 27 C.
     - reference_trim at every corner (own rows trim_step_max_mv and trim_range_27c_mv); own row pg_rise_trimmed_3sigma
   * - D4
     - The option's idle row would fail on the shared blocks alone if the tt figure grew 17 times at ff_hot.
     - wrong as stated
     - None needed: the idle bench read 208 nA at ff_hot on the extracted core, and 282.8 nA once the comparator's fall boost was added, whose device conducts at rest.
     - own row ibat_idle_ff_hot; the option's idle row, when built
   * - D5
     - ngspice drops the temperature coefficient of the kit's res_xhigh_po, so the 15 Mohm pull-down is simulated about 10% high at 70 C and 7% low at 0 C, and a correction in the schematic never reaches the extracted limiter.
     - a correction with no effect
     - The configuration ``signoff/limiter_temperature.toml`` runs the clamp, loop and leakage rows on the schematic limiter with the resistor's length scaled by the kit's body coefficient at each corner, and the README states what the extracted view lacks.
     - own rows clamp_10dbm_resistor_tc, clamp_phase_margin_resistor_tc and limiter_leak_resistor_tc at ss_cold and ff_hot; ``tests/test_resistor_tc.py``
   * - D6
     - Eight diodes into 1.0 V conduct near 0.53 V, not 0.45 V, so the option's conduction estimate was optimistic.
     - degrades the option's margin
     - Not built yet: the option is sized from its own Va sweep, and ``signoff/pending`` lists it (stage_option).
     - ``make design`` for the option and its -10 dBm rows, when built
   * - D7
     - The two-stage well plan does not carry over to four stages, where device 6's p-well peaks about 0.4 V above vstore.
     - process risk
     - Not built yet: the option's clamp bench will print its forward well-junction current, and device 6 gets its own deep n-well if that figure needs it.
     - the option's clamp bench at every corner, when built
   * - D8
     - A battery contact closing after an outage lifts ready through its coupling, the keeper latches it, and pg pulses.
     - degrades function
     - A hold without a latch, rearmed by every fast rise.
     - reconnect; own row reconnect_one_rise
