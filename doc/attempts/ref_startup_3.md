# ref_startup, attempt 3: an active start-up released below the final value

Reference within 1% of its final value after the battery is connected, every corner, against the specification's 2 ms.

| What was changed | View | Run | Figure at ss_cold |
|---|---|---|---|
| vref started 3, 5 and 10 mV below its final value with the storage node already up, as an active start-up released there would leave it | schematic, monitor | hand runs of the monitor, ss_cold | 1.4, 2.4 and 3.8 ms to enter the 1% band |
| The reference alone, without its off trim units, started the same way | schematic, reference | hand runs, ss_cold | 1.15, 2.0 and 3.2 ms |
| Today's design: the comparator's input swap and the reference's deep n-well on vref, with no active start-up | extracted blocks | sign-off runs of the drawn core, commits 4629665 and c432d27, startup bench | 8.66 ms (0.033 ms at ff_hot) |

Under 1.5 ms a start-up would have to release within about 3 mV of the final value at every trim code, corner and mismatch sample. That is inside the mismatch of any replica that could sense the final value, so no start-up circuit was built. The extracted wiring adds capacitance at vref, which raises the figure from 5.61 ms on the schematic to 8.66 ms.
