include = "signoff/tulse.limits.toml"

[[spec]]
name = "cal_clamp"
figure = "macro.cal_clamp"
max = 0
unit = "flag"
corners = ["tt"]
reason = "the clamp flag is read at the typical corner only in this case"
about = "start-up: after calibration the clamp flag is low (transistors and logic)"
