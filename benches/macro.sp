* TULSE macro: calibration from reset, then checkerboard and its inverse written and read at 50 MHz with ripple
.include $ROOT/netlist/tulse_gates.spice
.include $ROOT/netlist/tulse_ctrl.spice
.include $ROOT/netlist/tulse_rowdec.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_replica.spice
.include $ROOT/netlist/tulse_array.spice
.include $ROOT/netlist/tulse_core.spice
.include $ROOT/benches/core_common.spice
.include $ROOT/benches/core_cal.spice
.include $ROOT/benches/stim/macro.spice
.include $ROOT/benches/stim/init.spice

.save v(clk) v(vdd) v(xcore.sae) v(trip_in) v(trip_out_low) v(trip_out_high) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcore.bl0) v(xcore.bl1) v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6) v(xcore.bl7) v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13) v(xcore.bl14) v(xcore.bl15)
.save v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
.save v(in_rst_n) v(ready) v(fault) v(clamp) v(cen) v(wen) v(calsel) v(code0) v(code1) v(code2)
* each column's sense inverter output, for the leads of SAE over it in the calibration reads (calcheck --leads)
.save v(xcore.xcol0.so) v(xcore.xcol1.so) v(xcore.xcol2.so) v(xcore.xcol3.so) v(xcore.xcol4.so) v(xcore.xcol5.so) v(xcore.xcol6.so) v(xcore.xcol7.so) v(xcore.xcol8.so) v(xcore.xcol9.so) v(xcore.xcol10.so) v(xcore.xcol11.so) v(xcore.xcol12.so) v(xcore.xcol13.so) v(xcore.xcol14.so) v(xcore.xcol15.so)
* device bypass: a device whose terminal voltages moved less than the tolerances keeps its last
* evaluation; a fifth off the transient, figures within 0.3 mV and 2 ps (design notes, "Device
* bypass on the whole-core benches"). The leak bench runs without it.
.options bypass=1
.tran 0.5n {t_end}

.control
set filetype=binary
run
write macro.raw
.endc
.end
