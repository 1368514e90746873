Model bench: whole core at the model's code, a write of 0s to row 0 and a read of them, with ripple
* The circuit and its surroundings are the sim bench's. The run is at the tighter truncation
* tolerance, because the default one moved the sense register's capture in the cross runs.

.options trtol=1
.save v(clk) v(vdd) v(xcore.sae) v(trip_in) v(trip_out_low) v(trip_out_high)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xcore.bl0) v(xcore.bl1) v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6) v(xcore.bl7)
.save v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13) v(xcore.bl14) v(xcore.bl15)
.save v(xcore.rwl) v(xcore.wl0) v(xcore.xreplica.rbl)
* device bypass: a device whose terminal voltages moved less than the tolerances keeps its last
* evaluation; a fifth off the transient, figures within 0.3 mV and 2 ps (design notes, "Device
* bypass on the whole-core benches"). The leak bench runs without it.
.options bypass=1
.tran 0.5n {t_end}

.control
set filetype=binary
run
write read.raw
.endc
