Model block run: RWL to the replica bitline's crossing of the detector trip and to SAE, every code
* RWL comes through a kit buffer, and SAE drives 16 sense registers and 15 fF of wire, as in the
* replica bench. The detector trip (vdet) is a parameter, and the codes are run in turn.

vsupply vdd 0 {vs}
vstart start 0 pwl(0 0 1n 0 1.1n {vs})
vcode0 code0 0 {vs*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vs*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vs*(floor(code/4)-2*floor(code/8))}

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

.param code=0
.csparam half={vs/2} detect={vdet}

* A measure that fails keeps its old value, so each code's results are cleared before its run.
.control
foreach run_code 0 1 2 3 4 5 6 7
  alterparam code = $run_code
  reset
  let to_rbl = -1
  let to_sae = -1
  tran 20p 5n
  meas tran to_rbl trig v(rwl) val=$&half rise=1 targ v(xrep.rbl) val=$&detect fall=1
  meas tran to_sae trig v(rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
  echo "rwl_to_rbl_$run_code = $&to_rbl"
  echo "rwl_to_sae_$run_code = $&to_sae"
  destroy all
end
.endc
