RWL to SAE delay of the replica path at each code, eight copies with static codes
* Each copy has its own kit buffer on RWL, and SAE drives 16 sense register clocks and 15 fF of wire.

.include $ROOT/netlist/tulse_sreg.spice

vsupply vdd 0 {vdd}
vstart start 0 pwl(0 0 1n 0 1.1n {vdd})

* code 0
xbuf0 start 0 0 vdd vdd rwl0 sky130_fd_sc_hd__buf_2
xrep0 rwl0 0 0 0 sae0 vdd 0 tulse_replica
xreg0_0 sae0 0 q0_0 vdd 0 tulse_sreg
xreg0_1 sae0 0 q0_1 vdd 0 tulse_sreg
xreg0_2 sae0 0 q0_2 vdd 0 tulse_sreg
xreg0_3 sae0 0 q0_3 vdd 0 tulse_sreg
xreg0_4 sae0 0 q0_4 vdd 0 tulse_sreg
xreg0_5 sae0 0 q0_5 vdd 0 tulse_sreg
xreg0_6 sae0 0 q0_6 vdd 0 tulse_sreg
xreg0_7 sae0 0 q0_7 vdd 0 tulse_sreg
xreg0_8 sae0 0 q0_8 vdd 0 tulse_sreg
xreg0_9 sae0 0 q0_9 vdd 0 tulse_sreg
xreg0_10 sae0 0 q0_10 vdd 0 tulse_sreg
xreg0_11 sae0 0 q0_11 vdd 0 tulse_sreg
xreg0_12 sae0 0 q0_12 vdd 0 tulse_sreg
xreg0_13 sae0 0 q0_13 vdd 0 tulse_sreg
xreg0_14 sae0 0 q0_14 vdd 0 tulse_sreg
xreg0_15 sae0 0 q0_15 vdd 0 tulse_sreg
cwire0 sae0 0 15f

* code 1
xbuf1 start 0 0 vdd vdd rwl1 sky130_fd_sc_hd__buf_2
xrep1 rwl1 vdd 0 0 sae1 vdd 0 tulse_replica
xreg1_0 sae1 0 q1_0 vdd 0 tulse_sreg
xreg1_1 sae1 0 q1_1 vdd 0 tulse_sreg
xreg1_2 sae1 0 q1_2 vdd 0 tulse_sreg
xreg1_3 sae1 0 q1_3 vdd 0 tulse_sreg
xreg1_4 sae1 0 q1_4 vdd 0 tulse_sreg
xreg1_5 sae1 0 q1_5 vdd 0 tulse_sreg
xreg1_6 sae1 0 q1_6 vdd 0 tulse_sreg
xreg1_7 sae1 0 q1_7 vdd 0 tulse_sreg
xreg1_8 sae1 0 q1_8 vdd 0 tulse_sreg
xreg1_9 sae1 0 q1_9 vdd 0 tulse_sreg
xreg1_10 sae1 0 q1_10 vdd 0 tulse_sreg
xreg1_11 sae1 0 q1_11 vdd 0 tulse_sreg
xreg1_12 sae1 0 q1_12 vdd 0 tulse_sreg
xreg1_13 sae1 0 q1_13 vdd 0 tulse_sreg
xreg1_14 sae1 0 q1_14 vdd 0 tulse_sreg
xreg1_15 sae1 0 q1_15 vdd 0 tulse_sreg
cwire1 sae1 0 15f

* code 2
xbuf2 start 0 0 vdd vdd rwl2 sky130_fd_sc_hd__buf_2
xrep2 rwl2 0 vdd 0 sae2 vdd 0 tulse_replica
xreg2_0 sae2 0 q2_0 vdd 0 tulse_sreg
xreg2_1 sae2 0 q2_1 vdd 0 tulse_sreg
xreg2_2 sae2 0 q2_2 vdd 0 tulse_sreg
xreg2_3 sae2 0 q2_3 vdd 0 tulse_sreg
xreg2_4 sae2 0 q2_4 vdd 0 tulse_sreg
xreg2_5 sae2 0 q2_5 vdd 0 tulse_sreg
xreg2_6 sae2 0 q2_6 vdd 0 tulse_sreg
xreg2_7 sae2 0 q2_7 vdd 0 tulse_sreg
xreg2_8 sae2 0 q2_8 vdd 0 tulse_sreg
xreg2_9 sae2 0 q2_9 vdd 0 tulse_sreg
xreg2_10 sae2 0 q2_10 vdd 0 tulse_sreg
xreg2_11 sae2 0 q2_11 vdd 0 tulse_sreg
xreg2_12 sae2 0 q2_12 vdd 0 tulse_sreg
xreg2_13 sae2 0 q2_13 vdd 0 tulse_sreg
xreg2_14 sae2 0 q2_14 vdd 0 tulse_sreg
xreg2_15 sae2 0 q2_15 vdd 0 tulse_sreg
cwire2 sae2 0 15f

* code 3
xbuf3 start 0 0 vdd vdd rwl3 sky130_fd_sc_hd__buf_2
xrep3 rwl3 vdd vdd 0 sae3 vdd 0 tulse_replica
xreg3_0 sae3 0 q3_0 vdd 0 tulse_sreg
xreg3_1 sae3 0 q3_1 vdd 0 tulse_sreg
xreg3_2 sae3 0 q3_2 vdd 0 tulse_sreg
xreg3_3 sae3 0 q3_3 vdd 0 tulse_sreg
xreg3_4 sae3 0 q3_4 vdd 0 tulse_sreg
xreg3_5 sae3 0 q3_5 vdd 0 tulse_sreg
xreg3_6 sae3 0 q3_6 vdd 0 tulse_sreg
xreg3_7 sae3 0 q3_7 vdd 0 tulse_sreg
xreg3_8 sae3 0 q3_8 vdd 0 tulse_sreg
xreg3_9 sae3 0 q3_9 vdd 0 tulse_sreg
xreg3_10 sae3 0 q3_10 vdd 0 tulse_sreg
xreg3_11 sae3 0 q3_11 vdd 0 tulse_sreg
xreg3_12 sae3 0 q3_12 vdd 0 tulse_sreg
xreg3_13 sae3 0 q3_13 vdd 0 tulse_sreg
xreg3_14 sae3 0 q3_14 vdd 0 tulse_sreg
xreg3_15 sae3 0 q3_15 vdd 0 tulse_sreg
cwire3 sae3 0 15f

* code 4
xbuf4 start 0 0 vdd vdd rwl4 sky130_fd_sc_hd__buf_2
xrep4 rwl4 0 0 vdd sae4 vdd 0 tulse_replica
xreg4_0 sae4 0 q4_0 vdd 0 tulse_sreg
xreg4_1 sae4 0 q4_1 vdd 0 tulse_sreg
xreg4_2 sae4 0 q4_2 vdd 0 tulse_sreg
xreg4_3 sae4 0 q4_3 vdd 0 tulse_sreg
xreg4_4 sae4 0 q4_4 vdd 0 tulse_sreg
xreg4_5 sae4 0 q4_5 vdd 0 tulse_sreg
xreg4_6 sae4 0 q4_6 vdd 0 tulse_sreg
xreg4_7 sae4 0 q4_7 vdd 0 tulse_sreg
xreg4_8 sae4 0 q4_8 vdd 0 tulse_sreg
xreg4_9 sae4 0 q4_9 vdd 0 tulse_sreg
xreg4_10 sae4 0 q4_10 vdd 0 tulse_sreg
xreg4_11 sae4 0 q4_11 vdd 0 tulse_sreg
xreg4_12 sae4 0 q4_12 vdd 0 tulse_sreg
xreg4_13 sae4 0 q4_13 vdd 0 tulse_sreg
xreg4_14 sae4 0 q4_14 vdd 0 tulse_sreg
xreg4_15 sae4 0 q4_15 vdd 0 tulse_sreg
cwire4 sae4 0 15f

* code 5
xbuf5 start 0 0 vdd vdd rwl5 sky130_fd_sc_hd__buf_2
xrep5 rwl5 vdd 0 vdd sae5 vdd 0 tulse_replica
xreg5_0 sae5 0 q5_0 vdd 0 tulse_sreg
xreg5_1 sae5 0 q5_1 vdd 0 tulse_sreg
xreg5_2 sae5 0 q5_2 vdd 0 tulse_sreg
xreg5_3 sae5 0 q5_3 vdd 0 tulse_sreg
xreg5_4 sae5 0 q5_4 vdd 0 tulse_sreg
xreg5_5 sae5 0 q5_5 vdd 0 tulse_sreg
xreg5_6 sae5 0 q5_6 vdd 0 tulse_sreg
xreg5_7 sae5 0 q5_7 vdd 0 tulse_sreg
xreg5_8 sae5 0 q5_8 vdd 0 tulse_sreg
xreg5_9 sae5 0 q5_9 vdd 0 tulse_sreg
xreg5_10 sae5 0 q5_10 vdd 0 tulse_sreg
xreg5_11 sae5 0 q5_11 vdd 0 tulse_sreg
xreg5_12 sae5 0 q5_12 vdd 0 tulse_sreg
xreg5_13 sae5 0 q5_13 vdd 0 tulse_sreg
xreg5_14 sae5 0 q5_14 vdd 0 tulse_sreg
xreg5_15 sae5 0 q5_15 vdd 0 tulse_sreg
cwire5 sae5 0 15f

* code 6
xbuf6 start 0 0 vdd vdd rwl6 sky130_fd_sc_hd__buf_2
xrep6 rwl6 0 vdd vdd sae6 vdd 0 tulse_replica
xreg6_0 sae6 0 q6_0 vdd 0 tulse_sreg
xreg6_1 sae6 0 q6_1 vdd 0 tulse_sreg
xreg6_2 sae6 0 q6_2 vdd 0 tulse_sreg
xreg6_3 sae6 0 q6_3 vdd 0 tulse_sreg
xreg6_4 sae6 0 q6_4 vdd 0 tulse_sreg
xreg6_5 sae6 0 q6_5 vdd 0 tulse_sreg
xreg6_6 sae6 0 q6_6 vdd 0 tulse_sreg
xreg6_7 sae6 0 q6_7 vdd 0 tulse_sreg
xreg6_8 sae6 0 q6_8 vdd 0 tulse_sreg
xreg6_9 sae6 0 q6_9 vdd 0 tulse_sreg
xreg6_10 sae6 0 q6_10 vdd 0 tulse_sreg
xreg6_11 sae6 0 q6_11 vdd 0 tulse_sreg
xreg6_12 sae6 0 q6_12 vdd 0 tulse_sreg
xreg6_13 sae6 0 q6_13 vdd 0 tulse_sreg
xreg6_14 sae6 0 q6_14 vdd 0 tulse_sreg
xreg6_15 sae6 0 q6_15 vdd 0 tulse_sreg
cwire6 sae6 0 15f

* code 7
xbuf7 start 0 0 vdd vdd rwl7 sky130_fd_sc_hd__buf_2
xrep7 rwl7 vdd vdd vdd sae7 vdd 0 tulse_replica
xreg7_0 sae7 0 q7_0 vdd 0 tulse_sreg
xreg7_1 sae7 0 q7_1 vdd 0 tulse_sreg
xreg7_2 sae7 0 q7_2 vdd 0 tulse_sreg
xreg7_3 sae7 0 q7_3 vdd 0 tulse_sreg
xreg7_4 sae7 0 q7_4 vdd 0 tulse_sreg
xreg7_5 sae7 0 q7_5 vdd 0 tulse_sreg
xreg7_6 sae7 0 q7_6 vdd 0 tulse_sreg
xreg7_7 sae7 0 q7_7 vdd 0 tulse_sreg
xreg7_8 sae7 0 q7_8 vdd 0 tulse_sreg
xreg7_9 sae7 0 q7_9 vdd 0 tulse_sreg
xreg7_10 sae7 0 q7_10 vdd 0 tulse_sreg
xreg7_11 sae7 0 q7_11 vdd 0 tulse_sreg
xreg7_12 sae7 0 q7_12 vdd 0 tulse_sreg
xreg7_13 sae7 0 q7_13 vdd 0 tulse_sreg
xreg7_14 sae7 0 q7_14 vdd 0 tulse_sreg
xreg7_15 sae7 0 q7_15 vdd 0 tulse_sreg
cwire7 sae7 0 15f

.tran 2p 6n

.meas tran delay0 trig v(rwl0) val='vdd/2' rise=1 targ v(sae0) val='vdd/2' rise=1
.meas tran delay1 trig v(rwl1) val='vdd/2' rise=1 targ v(sae1) val='vdd/2' rise=1
.meas tran delay2 trig v(rwl2) val='vdd/2' rise=1 targ v(sae2) val='vdd/2' rise=1
.meas tran delay3 trig v(rwl3) val='vdd/2' rise=1 targ v(sae3) val='vdd/2' rise=1
.meas tran delay4 trig v(rwl4) val='vdd/2' rise=1 targ v(sae4) val='vdd/2' rise=1
.meas tran delay5 trig v(rwl5) val='vdd/2' rise=1 targ v(sae5) val='vdd/2' rise=1
.meas tran delay6 trig v(rwl6) val='vdd/2' rise=1 targ v(sae6) val='vdd/2' rise=1
.meas tran delay7 trig v(rwl7) val='vdd/2' rise=1 targ v(sae7) val='vdd/2' rise=1

.meas tran sae_ps_0 param='delay0*1e12'
.meas tran sae_ps_1 param='delay1*1e12'
.meas tran sae_ps_2 param='delay2*1e12'
.meas tran sae_ps_3 param='delay3*1e12'
.meas tran sae_ps_4 param='delay4*1e12'
.meas tran sae_ps_5 param='delay5*1e12'
.meas tran sae_ps_6 param='delay6*1e12'
.meas tran sae_ps_7 param='delay7*1e12'
.meas tran step0 param='(delay0-delay1)/delay0*100'
.meas tran step1 param='(delay1-delay2)/delay1*100'
.meas tran step2 param='(delay2-delay3)/delay2*100'
.meas tran step3 param='(delay3-delay4)/delay3*100'
.meas tran step4 param='(delay4-delay5)/delay4*100'
.meas tran step5 param='(delay5-delay6)/delay5*100'
.meas tran step6 param='(delay6-delay7)/delay6*100'
.meas tran min_step_ps param='1e12*min(min(min(delay0-delay1,delay1-delay2),min(delay2-delay3,delay3-delay4)),min(min(delay4-delay5,delay5-delay6),delay6-delay7))'
.meas tran min_step_pct param='min(min(min(step0,step1),min(step2,step3)),min(min(step4,step5),step6))'
.end
