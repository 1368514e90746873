* TULSE power: alternating read and write at 50 MHz with ripple
.param code=3

.include $ROOT/netlist/tulse_gates.spice
.include $ROOT/netlist/tulse_ctrl.spice
.include $ROOT/netlist/tulse_rowdec.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_replica.spice
.include $ROOT/netlist/tulse_array.spice
.include $ROOT/netlist/tulse_core.spice
.include $ROOT/benches/core_harness.spice
.include $ROOT/benches/stim/power.spice
.include $ROOT/benches/stim/init.spice

* twenty whole clock cycles from the fourth rising edge
.param from={70n} to={70n+20*20n}
.csparam span={20*20n} from_s={from} to_s={to}

.options klu
.save v(vdd) v(vdda) i(vvdd) i(vvdda)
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
.endc
.end
