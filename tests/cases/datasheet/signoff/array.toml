[[spec]]
name = "far_read_tt"
figure = "array.far_read_ns"
max = 0.521
unit = "ns"
corners = ["tt"]
about = "far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array)"

[[spec]]
name = "far_read_ss"
figure = "array.far_read_ns"
max = 0.952
unit = "ns"
corners = ["ss"]
about = "far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array)"

[[spec]]
name = "far_read_ff"
figure = "array.far_read_ns"
max = 0.343
unit = "ns"
corners = ["ff"]
about = "far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array)"

[[spec]]
name = "far_read_sf"
figure = "array.far_read_ns"
max = 0.718
unit = "ns"
corners = ["sf"]
about = "far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array)"

[[spec]]
name = "far_read_fs"
figure = "array.far_read_ns"
max = 0.729
unit = "ns"
corners = ["fs"]
about = "far read of a 0 from the calibration row (row 16, column 0) into the drawn bitline precharged to the supply, from WL16 at half the supply to BL0 150 mV below the sense trip, with the column's other 16 cells at 1 (transistors, extracted array)"
