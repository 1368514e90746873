Sense register capture with 0 held and with 1 held: least lead of SAE over the sense inverter's switch
* One column's sense path: the bitline falls through the trip of tulse_senseinv, SO rises into
* tulse_sreg, and SAE comes through a kit buffer that also drives the other 15 columns' registers
* and the SAE wire. Q is the column's output, after its own driver.
*
* A capture of the 0 passes when, with 1 held, Q falls past half the supply within 1.1 times the
* nominal SAE to Q and stays low, and, with 0 held, Q never rises above a tenth of the supply. SAE
* falls as at the end of a read, the bitline is precharged and a standby window follows, so a
* register that lets the precharged SO through on SAE's fall fails as well.

.options klu
.param held=1 t_sae=3n
.csparam half={vdd/2} tenth={vdd/10} t_end={t_end}
.param t_bl=1n t_fall=0.8n t_end={t_sae + 4n}

vsupply s 0 {vdd}
vidle idle 0 0

* bitline, falling at a read's rate and precharged after SAE falls
vbl bl 0 pwl(0 {vdd} {t_bl} {vdd} {t_bl + t_fall} 0 {t_sae + 0.75n} 0 {t_sae + 0.95n} {vdd})
xtrip bl so s 0 tulse_senseinv

* SAE, high for 0.5 ns as the replica's AND of RWL and DET gives it
vsae sae_in 0 pwl(0 0 {t_sae} 0 {t_sae + 0.05n} {vdd} {t_sae + 0.55n} {vdd} {t_sae + 0.6n} 0)
xbuf sae_in 0 0 s s sae sky130_fd_sc_hd__buf_4
csae sae 0 15f $ the SAE wire across 16 columns

* register under test and the column's Q driver
xreg sae so rq s 0 tulse_sreg
xpq q rq s s sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnq q rq 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cq q 0 12f $ a dfxtp_1 pin and 10 fF of wire

* the other 15 columns' registers on SAE
xload1 sae idle rq1 s 0 tulse_sreg
xload2 sae idle rq2 s 0 tulse_sreg
xload3 sae idle rq3 s 0 tulse_sreg
xload4 sae idle rq4 s 0 tulse_sreg
xload5 sae idle rq5 s 0 tulse_sreg
xload6 sae idle rq6 s 0 tulse_sreg
xload7 sae idle rq7 s 0 tulse_sreg
xload8 sae idle rq8 s 0 tulse_sreg
xload9 sae idle rq9 s 0 tulse_sreg
xload10 sae idle rq10 s 0 tulse_sreg
xload11 sae idle rq11 s 0 tulse_sreg
xload12 sae idle rq12 s 0 tulse_sreg
xload13 sae idle rq13 s 0 tulse_sreg
xload14 sae idle rq14 s 0 tulse_sreg
xload15 sae idle rq15 s 0 tulse_sreg

* held value: S high holds a 1 at Q
.ic v(xreg.s)={vdd * held}
.save v(so) v(sae_in) v(sae) v(q) i(vsupply)

.control
* held 1, then held 0; numbers live in strings, since every destroy takes the run's vectors
set nominal = 0
foreach state 1 0
  alterparam held = $state
  alterparam t_sae = 3n
  reset
  tran 5p $&t_end

  * SO's switch and the buffer's delay, with SAE long after the bitline
  meas tran so_at when v(so)=$&half rise=1
  meas tran buffer trig v(sae_in) val=$&half rise=1 targ v(sae) val=$&half rise=1
  set so_time = "$&so_at"
  set buffer_time = "$&buffer"
  if $state = 1
    meas tran to_q trig v(sae_in) val=$&half rise=1 targ v(q) val=$&half fall=1
    set nominal = "$&to_q"
  end
  let edge = so_at - buffer - 25p - 150p
  set low = "$&edge"
  let edge = so_at - buffer - 25p + 250p
  set high = "$&edge"
  destroy all

  * bisection on SAE's lead, from 150 ps before SO to 250 ps after it: both ends, then 9 halvings
  set checked = 0
  repeat 11
    if $checked = 0
      let trial = $low
    else
      if $checked = 1
        let trial = $high
      else
        let trial = ($low + $high) / 2
      end
    end
    set trial = "$&trial"
    alterparam t_sae = $trial
    reset
    tran 5p $&t_end
    let t_edge = $trial + 25p
    let t_stop = $trial + 4n
    let t_quiet = $trial + 3n
    if $state = 1
      let t_due = t_edge + 1.1 * $nominal
      meas tran q_due find v(q) at=$&t_due
      meas tran q_after max v(q) from=$&t_due to=$&t_stop
      let passed = (q_due lt half) * (q_after lt half)
    else
      meas tran q_high max v(q) from=$&t_edge to=$&t_stop
      let passed = q_high lt tenth
    end
    if $checked = 0
      if passed
        echo "error: capture passes with SAE 150 ps ahead of SO, held $state"
        quit 1
      end
    end
    if $checked = 1
      if passed = 0
        echo "error: capture fails with SAE 250 ps after SO, held $state"
        quit 1
      end
      meas tran i_standby avg i(vsupply) from=$&t_quiet to=$&t_stop
      let standby = -i_standby * 1e9
      set standby = "$&standby"
    end
    if $checked > 1
      if passed
        set high = "$trial"
      else
        set low = "$trial"
      end
    end
    let next = $checked + 1
    set checked = "$&next"
    destroy all
  end

  * the least lead that passed, SAE at the register over SO at half the supply
  let lead = ($high + 25p + $buffer_time - $so_time) * 1e12
  let step = ($high - $low) * 1e12
  if $state = 1
    set lead1 = "$&lead"
    echo "lead_held1_ps = $&lead"
    echo "search_step_held1_ps = $&step"
    echo "standby_held1_na = $standby"
  else
    set lead0 = "$&lead"
    echo "lead_held0_ps = $&lead"
    echo "search_step_held0_ps = $&step"
    echo "standby_held0_na = $standby"
  end
  destroy all
end

let to_q_ps = $nominal * 1e12
echo "sae_to_q_ps = $&to_q_ps"
let difference = abs($lead1 - $lead0)
echo "held_difference_ps = $&difference"
.endc
.end
