Model block run: the latest SAE at which a column still captures a 0, for a cell of row 0 and of row 16
* For each row in turn, SAE's delay after that row's wordline input is bisected with alterparam. The
* result is the time from the bitline's crossing of the sense trip (vtrip) to SAE in the last run
* that captured.

.csparam half={vs/2} trip={vtrip}

.control
foreach row 0 1
  alterparam row_cal = $row
  set low = 0
  set high = 2.4e-9
  repeat 9
    let middle = ($low + $high) / 2
    alterparam sae_delay = $&middle
    reset
    tran 20p 4.4n
    meas tran q_end find v(q) at=4.3n
    if q_end < half
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
  end
  alterparam sae_delay = $high
  reset
  tran 20p 4.4n
  let cross = -1
  let sense = -1
  if $row = 0
    meas tran cross trig v(wl0) val=$&half rise=1 targ v(bl) val=$&trip fall=1
    meas tran sense trig v(wl0) val=$&half rise=1 targ v(sae) val=$&half rise=1
  else
    meas tran cross trig v(wl16) val=$&half rise=1 targ v(bl) val=$&trip fall=1
    meas tran sense trig v(wl16) val=$&half rise=1 targ v(sae) val=$&half rise=1
  end
  meas tran q_end find v(q) at=4.3n
  let setup = sense - cross
  echo "sae_delay_passing_$row = $high"
  echo "sae_delay_failing_$row = $low"
  echo "q_passing_$row = $&q_end"
  echo "sense_setup_$row = $&setup"
  destroy all
end
.endc
