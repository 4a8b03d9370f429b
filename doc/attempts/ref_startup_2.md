# ref_startup, attempt 2: faster lower units

Reference within 1% of its final value after the battery is connected, every corner, against the specification's 2 ms.

| What was changed | View | Run | Figure |
|---|---|---|---|
| A lower device with more current per capacitance, with no comparator load on vref | schematic | startup bench, hand run, ss_cold | 1.9 ms, with about 10 mV more vref drift over 0 to 70 C |
| Lower units of 1 x 0.5, 0.42 x 0.25 and 1 x 0.15 um in place of 1 x 0.25 um | schematic | hand sweep of the reference over 0 to 70 C at tt, ss and ff | 12 to 35 mV of vref drift over 0 to 70 C, 70 to 200 mV at the rising trip |

Units that carry more current per capacitance settle faster, but their zero-Vgs lvt current rises faster with temperature than the lower device's, so vref drifts. The trimmed threshold leaves about 1.3 mV of drift at vref, so none of these units was kept.
