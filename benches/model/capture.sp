Model block run: least lead of SAE over the sense inverter's switch that still captures a 0, for sense paths with their own mismatch
* Every sample is a sense inverter and a tulse_sreg with its own draws, all on one bitline that
* falls at the column run's slope and crosses the trip at t_cross. Each sample's SAE is bisected on
* its own. alterparam and reset reload the deck with the header's seed, so every run sees the same
* draws. held = 0 starts the registers holding the 0 (a calibration read), held = 1 holding a 1.

.options klu
.csparam half={vs/2} t_end={t_end} t_q={t_end - 20p} span_before={span_before} span_after={span_after}

vsupply s 0 {vs}
vbl bl 0 pwl(0 {vs} {t_cross - (vs - vtrip) / bl_slope} {vs} {t_cross + vtrip / bl_slope} 0)

* for each sample
xtrip@N@ bl so@N@ s 0 tulse_senseinv
vsae@N@ sae_in@N@ 0 pwl(0 0 {t_sae@N@} 0 {t_sae@N@ + 0.1n} {vs})
* the column's kit buffer, under the other 15 registers' clock pins and the SAE wire
xbuf@N@ sae_in@N@ 0 0 s s sae@N@ sky130_fd_sc_hd__buf_4
csae@N@ sae@N@ 0 40f
xreg@N@ sae@N@ so@N@ q@N@ s 0 tulse_sreg
* the column's Q driver gates
cq@N@ q@N@ 0 4f
.ic v(xreg@N@.s)={vs * held}
.save v(so@N@) v(sae_in@N@) v(sae@N@) v(q@N@)
* end of sample

.control
* every SAE late, for each sense inverter's switch and each buffer's delay
tran 20p $&t_end
* for each sample
meas tran so_at@N@ when v(so@N@)=$&half rise=1
meas tran buffer@N@ trig v(sae_in@N@) val=$&half rise=1 targ v(sae@N@) val=$&half rise=1
set so_at@N@ = "$&so_at@N@"
set buffer@N@ = "$&buffer@N@"
let edge = so_at@N@ - buffer@N@ - 0.05n - span_before
set low@N@ = "$&edge"
set start_low@N@ = "$&edge"
let edge = so_at@N@ - buffer@N@ - 0.05n + span_after
set high@N@ = "$&edge"
set start_high@N@ = "$&edge"
* end of sample
destroy all

repeat 9
* for each sample
  let middle = ($low@N@ + $high@N@) / 2
  set middle@N@ = "$&middle"
  alterparam t_sae@N@ = $&middle
* end of sample
  reset
  tran 20p $&t_end
* for each sample
  meas tran q_end@N@ find v(q@N@) at=$&t_q
  if q_end@N@ > half
    set high@N@ = "$middle@N@"
  else
    set low@N@ = "$middle@N@"
  end
* end of sample
  destroy all
end

* leads of SAE over SO at half the supply, from each buffer's delay in the first run
* for each sample
let lead = $high@N@ + 0.05n + $buffer@N@ - $so_at@N@
echo "lead_passing_@N@ = $&lead"
let lead = $low@N@ + 0.05n + $buffer@N@ - $so_at@N@
echo "lead_failing_@N@ = $&lead"
let lead = $start_high@N@ + 0.05n + $buffer@N@ - $so_at@N@
echo "lead_searched_to_@N@ = $&lead"
let lead = $start_low@N@ + 0.05n + $buffer@N@ - $so_at@N@
echo "lead_searched_from_@N@ = $&lead"
* end of sample
.endc
