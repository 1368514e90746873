| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RWL to SAE of the replica path alone, extracted, loaded by 16 sense registers: the least step between neighbouring codes 0..7, as a share of the slower code's delay; each code must fire SAE sooner than the one before it by more than the spread of a simulation step | at least 2 | 2.5 | % | sf | 2.5 | 3.9 | met |
