| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| C1 of the loop filter against vdd / 2 after a 50 ns force from 0 V, so that the band search starts from a preset filter (transistors) | at most 25 | 7.6372 | mV | ss_bcs temp=-40.0 vdd=1.26 | 7.6372 | 7.6372 | met on the schematic |
| vtune against vdd / 2 350 ns after the force is released, once the filter has shared its charge (transistors) | at most 25 | 14.765 | mV | ss_bcs temp=-40.0 vdd=1.26 | 14.765 | 14.765 | met on the schematic |
