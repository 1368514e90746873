* TULSE power: calibration from reset, then alternating read and write at 50 MHz with ripple
.include $ROOT/netlist/tulse_gates.spice
.include $ROOT/netlist/tulse_ctrl.spice
.include $ROOT/netlist/tulse_rowdec.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_replica.spice
.include $ROOT/netlist/tulse_array.spice
.include $ROOT/netlist/tulse_core.spice
.include $ROOT/benches/core_common.spice
.include $ROOT/benches/core_cal.spice
.include $ROOT/benches/stim/power.spice
.include $ROOT/benches/stim/init.spice

* twenty whole clock cycles from the third user edge
.param from={t_first_edge+40n} to={t_first_edge+40n+20*20n}
.csparam span={20*20n} from_s={from} to_s={to}

.save v(vdd) v(vdda) i(vvdd) i(vvdda) v(xcore.xreplica.rbl)
.save v(clk) v(in_rst_n) v(ready) v(fault) v(clamp) v(cen) v(wen) v(calsel) v(code0) v(code1) v(code2)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* device bypass: a device whose terminal voltages moved less than the tolerances keeps its last
* evaluation; a fifth off the transient, figures within 0.3 mV and 2 ps (design notes, "Device
* bypass on the whole-core benches"). The leak bench runs without it.
.options bypass=1
.tran 0.5n {t_end}
.control
run
let power_periph = -v(vdd)*i(vvdd)
let power_array = -v(vdda)*i(vvdda)
meas tran energy_periph integ power_periph from=$&from_s to=$&to_s
meas tran energy_array integ power_array from=$&from_s to=$&to_s
let power = (energy_periph + energy_array) / span * 1e3
let energy_pj = (energy_periph + energy_array) / 20 * 1e12
echo "power_mw = $&power"
echo "energy_per_cycle_pj = $&energy_pj"
echo "energy_periph_j = $&energy_periph"
echo "energy_array_j = $&energy_array"
echo "window_from_s = $&from_s"
echo "window_to_s = $&to_s"
set filetype=binary
write power.raw
.endc
.end
