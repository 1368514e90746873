| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock to data out, slowest read of the pattern, replica path extracted, after calibration (transistors) | at most 6 | 4.1 | ns | fs | 1.5 | 4.1 | met on the schematic |
| butterfly read static noise margin of the bitcell (schematic) | at least 220 | 250 | mV | ss | 250 | 390 | met on the schematic |
