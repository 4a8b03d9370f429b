# ref_startup, attempt 1: the lower device's width

Reference within 1% of its final value after the battery is connected, every corner, against the specification's 2 ms.

| What was changed | View | Run | Figure at ss_cold |
|---|---|---|---|
| The lower device's width scaled in unit cells of 1 x 0.25 um, with the comparator's gates on vref | schematic, first build | sign-off run of the first build, startup bench | 3.40 ms |
| The same, with the upper device's p-well junction on vref added as the kit's diode | schematic | startup bench, signoff sim, ss_cold | 4.77 ms |

The reference's time constant is its own current over its own capacitance. A 1 x 0.25 um lower unit carries 0.065 pA on 1.58 fF at vref at ss and 0 C, so the lower array has a time constant near 0.85 ms whatever its width, and the width does not move it. The battery edge couples vref up to about 0.42 V through the p-well, the upper drain and the comparator's gates, so vref settles from above.
