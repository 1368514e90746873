# a cut-down specification for the datasheet tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.62
temp = -20

[[corner]]
name = "fs"
process = "fs"
vdd = 1.62
temp = 85

[[spec]]
name = "read_access"
figure = "macro.access_ns"
max = 6
unit = "ns"
about = "clock to data out, slowest read of the pattern, replica path extracted, after calibration (transistors)"

[[spec]]
name = "rsnm"
figure = "snm.rsnm_mv"
min = 220
unit = "mV"
about = "butterfly read static noise margin of the bitcell (schematic)"

[[spec]]
name = "rsnm_mc"
figure = "snm.rsnm_mv"
min = 150
unit = "mV"
samples = 40
statistic = "3sigma"
about = "read SNM, mean minus 3 sigma of 40 fixed-seed mismatch samples (schematic)"

[[spec]]
name = "model_access"
figure = "model.access_err_pct"
max = 10
unit = "%"
about = "the model's read access against the transistors' at the same corner (model)"
