Read SNM butterfly of one tulse_cell
* Both VTCs come from the same instance: each storage node is forced through a
* bench resistor that alter switches between 1 mOhm (drive) and 1 TOhm (open).

.csparam vtop={vdd-0.05}

vcell vdda 0 {vdd-0.05}
vbl bl 0 {vdd-0.05}
vwl wl 0 {vdd-0.05}
vwwl wwl 0 {vdd-0.05}
x1 bl wl wwl vdda 0 tulse_cell

vq qdrive 0 0
rq qdrive x1.q 1e12
* falling branch: a slow ramp from the stored '1', see below
vqramp qramp 0 pwl(0 {vdd-0.05} 0.1u {vdd-0.05} 20.1u 0)
rqramp qramp x1.q 1e12
vqb qbdrive 0 0
rqb qbdrive x1.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* Schmitt inverter, each branch swept in the direction of the state it protects
alter rq 1e-3
dc vq 0 $&vtop 2m
wrdata snm_schmitt_up.txt v(x1.qb)

* dc does not hold the state across the snap, so a falling dc sweep only repeats the
* rising one; a 20 us ramp keeps QB low down to the lower threshold (about 9 mV of lag
* left against a 2 us ramp)
alter rq 1e12
alter rqramp 1e-3
tran 2n 20.1u
let q_sweep = v(qramp)
setscale q_sweep
wrdata snm_schmitt_down.txt v(x1.qb)

* read-loaded inverter driving Q
alter rqramp 1e12
alter rqb 1e-3
dc vqb 0 $&vtop 2m
wrdata snm_inverter.txt v(x1.q)
.endc
.end
