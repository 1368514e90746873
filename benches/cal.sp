* TULSE cal: the start-up calibration alone, from reset to READY
.include $ROOT/netlist/tulse_gates.spice
.include $ROOT/netlist/tulse_ctrl.spice
.include $ROOT/netlist/tulse_rowdec.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_replica.spice
.include $ROOT/netlist/tulse_array.spice
.include $ROOT/netlist/tulse_core.spice
.include $ROOT/benches/core_common.spice
.include $ROOT/benches/core_cal.spice
.include $ROOT/benches/stim/cal.spice
.include $ROOT/benches/stim/init.spice

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(in_rst_n) v(ready) v(fault) v(clamp) v(cen) v(wen) v(calsel) v(code0) v(code1) v(code2)
.save v(xcore.sae) v(xcore.xreplica.rbl) v(xcore.bl0) v(xcore.rwl) v(xcore.wl16)
* the sense register captures within a few tens of ps of SAE; the default trtol
* steps over that edge (design notes, "Cross runs")
.options trtol=1
* device bypass: a device whose terminal voltages moved less than the tolerances keeps its last
* evaluation; a fifth off the transient, figures within 0.3 mV and 2 ps (design notes, "Device
* bypass on the whole-core benches"). The leak bench runs without it.
.options bypass=1
.tran 0.5n {t_end}

.control
set filetype=binary
run
write cal.raw
.endc
.end
