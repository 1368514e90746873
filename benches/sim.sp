* TULSE sim: whole core at a fixed replica code, 16 writes then 16 reads at 50 MHz with ripple
.param code=3

.include $ROOT/netlist/tulse_gates.spice
.include $ROOT/netlist/tulse_ctrl.spice
.include $ROOT/netlist/tulse_rowdec.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_replica.spice
.include $ROOT/netlist/tulse_array.spice
.include $ROOT/netlist/tulse_core.spice
.include $ROOT/benches/core_harness.spice
.include $ROOT/benches/stim/sim.spice
.include $ROOT/benches/stim/init.spice

.save v(clk) v(vdd) v(xcore.sae) v(trip_in) v(trip_out_low) v(trip_out_high) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcore.bl0) v(xcore.bl1) v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6) v(xcore.bl7) v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13) v(xcore.bl14) v(xcore.bl15)
.save v(xcore.xreplica.rbl) v(xcore.pre_n) v(xcore.rwl) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) v(xcore.wl16)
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
write sim.raw
.endc
.end
