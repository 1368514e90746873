* TULSE leak: standby current after calibration with the clock stopped, every cell at 0 and then every cell at 1
.param data=0

.include $ROOT/netlist/tulse_gates.spice
.include $ROOT/netlist/tulse_ctrl.spice
.include $ROOT/netlist/tulse_rowdec.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_replica.spice
.include $ROOT/netlist/tulse_array.spice
.include $ROOT/netlist/tulse_core.spice
.include $ROOT/benches/core_common.spice
.include $ROOT/benches/core_cal.spice
.include $ROOT/benches/stim/leak.spice
.include $ROOT/benches/stim/leak_init.spice

* The cells start in the stored state (leak_init.spice, parameter data), and the calibration
* then leaves 0s in the calibration row. The clock stays low and CEN high from t_stop0, where
* READY has risen. The window is two whole ripple periods from 50 ns after the stop, so that
* the charge moved by the ripple edges into the supply capacitance cancels.
.param window={2*ripple_period}
.param from={t_stop0+50n} to={t_stop0+50n+window}
.csparam window_s={window} from_s={from} to_s={to} half={vdd/2}

.save i(vvdd) i(vvdda) v(ready) v(fault) v(clamp) v(code0) v(code1) v(code2)
.tran 0.5n {t_end}

.control
run
meas tran charge_array integ i(vvdda) from=$&from_s to=$&to_s
meas tran charge_periph integ i(vvdd) from=$&from_s to=$&to_s
let array = -charge_array / window_s * 1e6
let periph = -charge_periph / window_s * 1e6
set array0 = "$&array"
set periph0 = "$&periph"
meas tran ready_at find v(ready) at=$&from_s
meas tran fault_at find v(fault) at=$&from_s
meas tran clamp_at find v(clamp) at=$&from_s
meas tran code0_at find v(code0) at=$&from_s
meas tran code1_at find v(code1) at=$&from_s
meas tran code2_at find v(code2) at=$&from_s
let chosen0 = (code0_at gt half) + 2 * (code1_at gt half) + 4 * (code2_at gt half)
let flags0 = (ready_at gt half) + 2 * (fault_at gt half) + 4 * (clamp_at gt half)
set chosen0 = "$&chosen0"
set flags0 = "$&flags0"
alterparam data=1
reset
run
meas tran charge_array integ i(vvdda) from=$&from_s to=$&to_s
meas tran charge_periph integ i(vvdd) from=$&from_s to=$&to_s
let array1 = -charge_array / window_s * 1e6
let periph1 = -charge_periph / window_s * 1e6
meas tran ready_at find v(ready) at=$&from_s
meas tran fault_at find v(fault) at=$&from_s
meas tran clamp_at find v(clamp) at=$&from_s
meas tran code0_at find v(code0) at=$&from_s
meas tran code1_at find v(code1) at=$&from_s
meas tran code2_at find v(code2) at=$&from_s
let chosen1 = (code0_at gt half) + 2 * (code1_at gt half) + 4 * (code2_at gt half)
let flags1 = (ready_at gt half) + 2 * (fault_at gt half) + 4 * (clamp_at gt half)
let chosen0 = $chosen0
let flags0 = $flags0
let array0 = $array0
let periph0 = $periph0
let array_worst = array0
if array1 > array0
  let array_worst = array1
end
let periph_worst = periph0
if periph1 > periph0
  let periph_worst = periph1
end
echo "array_leak_zeros_ua = $&array0"
echo "array_leak_ones_ua = $&array1"
echo "periph_leak_zeros_ua = $&periph0"
echo "periph_leak_ones_ua = $&periph1"
echo "cal_code_zeros = $&chosen0"
echo "cal_code_ones = $&chosen1"
echo "cal_flags_zeros = $&flags0"
echo "cal_flags_ones = $&flags1"
echo "array_leak_ua = $&array_worst"
echo "periph_leak_ua = $&periph_worst"
.endc
.end
