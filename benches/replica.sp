RWL to SAE delay of the replica path at each code, one run a code
* A kit buffer drives RWL, and SAE drives 16 sense register clocks and 15 fF of wire. The code pins sit
* at a rail through their own sources, and the control section steps the code. One copy a run keeps the
* deck at an eighth of the memory of eight copies side by side.

.include $ROOT/netlist/tulse_sreg.spice

vsupply vdd 0 {vdd}
vstart start 0 pwl(0 0 1n 0 1.1n {vdd})

.param code0=0 code1=0 code2=0
vcode0 code0 0 {code0*vdd}
vcode1 code1 0 {code1*vdd}
vcode2 code2 0 {code2*vdd}

xbuf start 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_2
xrep rwl code0 code1 code2 sae vdd 0 tulse_replica
xreg0 sae 0 q0 vdd 0 tulse_sreg
xreg1 sae 0 q1 vdd 0 tulse_sreg
xreg2 sae 0 q2 vdd 0 tulse_sreg
xreg3 sae 0 q3 vdd 0 tulse_sreg
xreg4 sae 0 q4 vdd 0 tulse_sreg
xreg5 sae 0 q5 vdd 0 tulse_sreg
xreg6 sae 0 q6 vdd 0 tulse_sreg
xreg7 sae 0 q7 vdd 0 tulse_sreg
xreg8 sae 0 q8 vdd 0 tulse_sreg
xreg9 sae 0 q9 vdd 0 tulse_sreg
xreg10 sae 0 q10 vdd 0 tulse_sreg
xreg11 sae 0 q11 vdd 0 tulse_sreg
xreg12 sae 0 q12 vdd 0 tulse_sreg
xreg13 sae 0 q13 vdd 0 tulse_sreg
xreg14 sae 0 q14 vdd 0 tulse_sreg
xreg15 sae 0 q15 vdd 0 tulse_sreg
cwire sae 0 15f

.tran 2p 6n
.csparam half={vdd/2}

.control
let delay = vector(8)
let code = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  reset
  run
  meas tran rwl_to_sae trig v(rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
  let delay[code] = rwl_to_sae
  destroy
  let code = code + 1
end

let step = vector(7)
let index = 0
while index < 7
  let step[index] = (delay[index] - delay[index + 1]) / delay[index] * 100
  let index = index + 1
end

let index = 0
while index < 8
  let value = delay[index]
  let ps = value * 1e12
  echo "delay$&index = $&value"
  echo "sae_ps_$&index = $&ps"
  let index = index + 1
end
let index = 0
while index < 7
  let value = step[index]
  echo "step$&index = $&value"
  let index = index + 1
end
let gap = vector(7)
let index = 0
while index < 7
  let gap[index] = (delay[index] - delay[index + 1]) * 1e12
  let index = index + 1
end
let min_step_ps = vecmin(gap)
let min_step_pct = vecmin(step)
echo "min_step_ps = $&min_step_ps"
echo "min_step_pct = $&min_step_pct"
.endc
.end
