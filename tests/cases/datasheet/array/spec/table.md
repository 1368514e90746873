| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array) | at most 0.521 | 0.415 | ns | tt | 0.415 | 0.415 | met |
| far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array) | at most 0.952 | 0.662 | ns | ss | 0.662 | 0.662 | met |
| far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array) | at most 0.343 | 0.279 | ns | ff | 0.279 | 0.279 | met |
| far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array) | at most 0.718 | 0.463 | ns | sf | 0.463 | 0.463 | met |
| far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array) | at most 0.729 | 0.617 | ns | fs | 0.617 | 0.617 | met |
