| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock to data out, slowest read of the pattern, replica path extracted, after calibration (transistors) | at most 6 | 4.1 | ns | fs | 1.5 | 4.1 | met on the schematic |
| butterfly read static noise margin of the bitcell (schematic) | at least 220 | 250 | mV | ss | 250 | 390 | met on the schematic |
| read SNM, mean minus 3 sigma of 40 fixed-seed mismatch samples (schematic) | at least 150 | 180 | mV | tt | 180 | 300 | met on the schematic |
| the model's read access against the transistors' at the same corner (model) | at most 10 |  | % |  |  |  | not measured |
| start-up: after calibration the clamp flag is low (transistors and logic) | at most 0 | 0 | flag | tt | 0 | 0 | met on the schematic |
