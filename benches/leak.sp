* TULSE leak: standby current with the clock stopped, data all 0 and then all 1
.param code=3

.include $ROOT/netlist/tulse_gates.spice
.include $ROOT/netlist/tulse_ctrl.spice
.include $ROOT/netlist/tulse_rowdec.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_replica.spice
.include $ROOT/netlist/tulse_array.spice
.include $ROOT/netlist/tulse_core.spice
.include $ROOT/benches/core_harness.spice
.include $ROOT/benches/stim/leak.spice
.include $ROOT/benches/stim/init.spice

* windows of two whole ripple periods, from 50 ns after the clock stops, so that the
* charge moved by the ripple edges cancels
.param window={2*ripple_period}
.param from0={t_stop0+50n} to0={t_stop0+50n+window}
.param from1={t_stop1+50n} to1={t_stop1+50n+window}
.csparam window_s={window}

.options klu
.save i(vvdd) i(vvdda)
.tran 100p {t_end}
.meas tran charge_array0 integ i(vvdda) from={from0} to={to0}
.meas tran charge_array1 integ i(vvdda) from={from1} to={to1}
.meas tran charge_periph0 integ i(vvdd) from={from0} to={to0}
.meas tran charge_periph1 integ i(vvdd) from={from1} to={to1}

.control
run
let array0 = -charge_array0 / window_s * 1e6
let array1 = -charge_array1 / window_s * 1e6
let periph0 = -charge_periph0 / window_s * 1e6
let periph1 = -charge_periph1 / window_s * 1e6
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
echo "array_leak_ua = $&array_worst"
echo "periph_leak_ua = $&periph_worst"
.endc
.end
