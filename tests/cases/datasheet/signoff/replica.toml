[[spec]]
name = "code_step"
figure = "replica.min_step_pct"
min = 2
unit = "%"
about = "RWL to SAE of the replica path alone, extracted, loaded by 16 sense registers: the least step between neighbouring codes 0..7, as a share of the slower code's delay; each code must fire SAE sooner than the one before it by more than the spread of a simulation step"
