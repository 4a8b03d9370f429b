Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. A second reading of the plan added three cases (C1 to C3). Each finding below names the failing case, its severity, what was done and the test or run that covers it. A finding whose row is still unmet is listed in ``signoff/pending``.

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
     - Bulk on gate and drain for every pump device. Deep n-wells of devices 2 and 3 on vstore, device 4 in its own deep n-well tied to its p-well. The well junctions are the kit's pw2dn and ps2dn diodes in the top level, at drawn areas.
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
     - Pump nodes start from settled values, every harvest run prints the share still to settle from three equally spaced windows, and each bench sets its minutes.
     - harvest prints unsettled_pct; own row harvest_settled
   * - R10
     - Subthreshold bias grows about 17 times from tt to ff_hot, which could cancel the -10 dBm output.
     - blocks icharge_m10dbm at ff_hot
     - The core's no-RF current at ff_hot and 1.0 V is budgeted under 0.3 uA.
     - own row ibat_idle_ff_hot
   * - C1
     - A fast battery step to just below the rising threshold lets vdiv pass vref while vref is still settling, so pg latches high.
     - degrades function
     - The comparator holds pg low until a ready latch, charged by a copy of the reference's upper device, has come up after vref. The startup bench runs a second monitor on a 0.85 V battery, inside the hysteresis band at every corner.
     - startup prints pg_high_ms; own row startup_pg_low
   * - C2
     - Two successive 100-cycle windows cannot see a pump time constant of 20 us, so an unsettled run reads as settled.
     - wrong figure on a binding row
     - Three equally spaced windows over the run, and an Aitken estimate of what is still to settle. A 0 dBm run that still has more than 2% to settle fails its own row. At -10 and -15 dBm the charging current is at the simulator's scatter, so settling there is listed as open.
     - harvest prints unsettled_pct; own row harvest_settled
   * - C3
     - A part near the edge of the untrimmed range needs a large correction whose temperature growth and half step exceed 30 mV.
     - blocks pg_rise_trimmed for edge parts
     - Not fixed in the first cut, whose trim steps are binary (largest step 28.5 mV at tt). The trimmed error at 3 sigma with geometric steps stands in the pending list.
     - pgtrim prints step_max_mv; pending row pg_rise_trimmed_3sigma
