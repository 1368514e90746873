* TULSE ripplewin: calibration from reset, then a read of 0 with the ripple's falling edge inside the
* window between the replica bitline's fall through VDD/2 and SAE. The supply stays at its high level
* through the calibration and a first read at the calibrated code, whose window sets the edge: the run
* stops after that read, moves the edge to the middle of the same window in the read two cycles
* later, and goes on. The judged read's own window is printed beside the edge. With find_window=0
* the edge stays at ripple_delay (make ripple-window steps it).
.include $ROOT/netlist/tulse_gates.spice
.include $ROOT/netlist/tulse_ctrl.spice
.include $ROOT/netlist/tulse_rowdec.spice
.include $ROOT/netlist/tulse_col.spice
.include $ROOT/netlist/tulse_replica.spice
.include $ROOT/netlist/tulse_array.spice
.include $ROOT/netlist/tulse_core.spice
.include $ROOT/benches/core_common.spice
.include $ROOT/benches/core_cal.spice
.include $ROOT/benches/stim/ripple.spice
.include $ROOT/benches/stim/init.spice
.param t_probe={t_first_edge+20n} t_read={t_first_edge+60n}
.param ripple_delay={t_read+10n} find_window=1

.save v(clk) v(vdd) v(xcore.sae) v(trip_in) v(trip_out_low) v(trip_out_high) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcore.bl0) v(xcore.bl1) v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6) v(xcore.bl7) v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13) v(xcore.bl14) v(xcore.bl15)
.save v(xcore.xreplica.det) v(xcore.xreplica.rbl) v(xcore.pre_n) v(xcore.rwl) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) v(xcore.wl16)
.save v(in_rst_n) v(ready) v(fault) v(clamp) v(cen) v(wen) v(calsel) v(code0) v(code1) v(code2)
* device bypass: a device whose terminal voltages moved less than the tolerances keeps its last
* evaluation; a fifth off the transient, figures within 0.3 mV and 2 ps (design notes, "Device
* bypass on the whole-core benches"). The leak bench runs without it.
.options bypass=1
.tran 0.5n {t_end}

.csparam given_delay={ripple_delay} find={find_window} half={vdd/2} read_at={t_read}
.csparam probe_at={t_probe} probe_end={t_probe+15n}
.csparam high={vdd+ripple/2} low={vdd-ripple/2} width={ripple_period/2-200p} period={ripple_period}

.control
set filetype=binary
if find > 0
  stop when time > $&probe_end
  run
  meas tran t_rbl_probe when v(xcore.xreplica.rbl)=$&half fall=1 td=$&probe_at
  meas tran t_sae_probe when v(xcore.sae)=$&half rise=1 td=$&probe_at
  let edge = (t_rbl_probe + t_sae_probe) / 2 - 100p + read_at - probe_at
  let edge_ns = edge * 1e9
  set edge_ns = "$&edge_ns"
  alter @vvdd[pulse] = [ $&high $&low $&edge 200p 200p $&width $&period ]
  alter @vvdda[pulse] = [ $&high $&low $&edge 200p 200p $&width $&period ]
  alter @vvddx[pulse] = [ $&high $&low $&edge 200p 200p $&width $&period ]
  delete all
  resume
else
  run
  let edge_ns = given_delay * 1e9
  set edge_ns = "$&edge_ns"
end
meas tran t_rbl when v(xcore.xreplica.rbl)=$&half fall=1 td=$&read_at
meas tran t_sae when v(xcore.sae)=$&half rise=1 td=$&read_at
let rbl_ns = t_rbl * 1e9
let sae_ns = t_sae * 1e9
echo "ripple_edge_ns = $edge_ns"
echo "window_rbl_ns = $&rbl_ns"
echo "window_sae_ns = $&sae_ns"
write ripple.raw
.endc
.end
