* TULSE core in its bench surroundings: supplies with ripple, clock buffer, kit flop loads, trip reference

* solver options of every whole-core run: KLU for the large sparse matrix; noopiter sends the
* operating point straight to gmin stepping, where the first Newton attempt failed anyway (same
* operating point, about 4 minutes less a run; design notes, CI run of 1d3ded9)
.options klu noopiter

* supplies: 100 mV peak-to-peak square ripple, 200 ps edges, 7.3 MHz, not related to the clock
.param ripple=0.1 ripple_period={1/7.3e6} ripple_delay=13n
vvdd vdd_source 0 pulse({vdd+ripple/2} {vdd-ripple/2} {ripple_delay} 200p 200p {ripple_period/2-200p} {ripple_period})
vvdda vdda_source 0 pulse({vdd+ripple/2} {vdd-ripple/2} {ripple_delay} 200p 200p {ripple_period/2-200p} {ripple_period})
vvddx vddx_source 0 pulse({vdd+ripple/2} {vdd-ripple/2} {ripple_delay} 200p 200p {ripple_period/2-200p} {ripple_period})
rvdd vdd_source vdd 0.5
rvdda vdda_source vdda 0.5
rvddx vddx_source vddx 0.5

* clock buffer on the buffers' own supply, so that the macro's currents are its own
xbuf_clk in_clk 0 0 vddx vddx clk sky130_fd_sc_hd__buf_4

* the macro
xcore clk cen wen a0 a1 a2 a3 calsel code0 code1 code2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vdda 0 tulse_core

* each output drives a kit flop and some wire
xload0 clk q0 0 0 vddx vddx qload0 sky130_fd_sc_hd__dfxtp_1
cw_q0 q0 0 10f
xload1 clk q1 0 0 vddx vddx qload1 sky130_fd_sc_hd__dfxtp_1
cw_q1 q1 0 10f
xload2 clk q2 0 0 vddx vddx qload2 sky130_fd_sc_hd__dfxtp_1
cw_q2 q2 0 10f
xload3 clk q3 0 0 vddx vddx qload3 sky130_fd_sc_hd__dfxtp_1
cw_q3 q3 0 10f
xload4 clk q4 0 0 vddx vddx qload4 sky130_fd_sc_hd__dfxtp_1
cw_q4 q4 0 10f
xload5 clk q5 0 0 vddx vddx qload5 sky130_fd_sc_hd__dfxtp_1
cw_q5 q5 0 10f
xload6 clk q6 0 0 vddx vddx qload6 sky130_fd_sc_hd__dfxtp_1
cw_q6 q6 0 10f
xload7 clk q7 0 0 vddx vddx qload7 sky130_fd_sc_hd__dfxtp_1
cw_q7 q7 0 10f
xload8 clk q8 0 0 vddx vddx qload8 sky130_fd_sc_hd__dfxtp_1
cw_q8 q8 0 10f
xload9 clk q9 0 0 vddx vddx qload9 sky130_fd_sc_hd__dfxtp_1
cw_q9 q9 0 10f
xload10 clk q10 0 0 vddx vddx qload10 sky130_fd_sc_hd__dfxtp_1
cw_q10 q10 0 10f
xload11 clk q11 0 0 vddx vddx qload11 sky130_fd_sc_hd__dfxtp_1
cw_q11 q11 0 10f
xload12 clk q12 0 0 vddx vddx qload12 sky130_fd_sc_hd__dfxtp_1
cw_q12 q12 0 10f
xload13 clk q13 0 0 vddx vddx qload13 sky130_fd_sc_hd__dfxtp_1
cw_q13 q13 0 10f
xload14 clk q14 0 0 vddx vddx qload14 sky130_fd_sc_hd__dfxtp_1
cw_q14 q14 0 10f
xload15 clk q15 0 0 vddx vddx qload15 sky130_fd_sc_hd__dfxtp_1
cw_q15 q15 0 10f

* sense trip reference: the column's skewed inverter on steady supplies at both ripple levels,
* its input ramped slowly so that the trip can be read off where output equals input
vtrip_low trip_supply_low 0 {vdd-ripple/2}
vtrip_high trip_supply_high 0 {vdd+ripple/2}
vtrip_in trip_in 0 pwl(0 {0.1*vdd} {t_end} {0.9*vdd})
xtrip_low trip_in trip_out_low trip_supply_low 0 tulse_senseinv
xtrip_high trip_in trip_out_high trip_supply_high 0 tulse_senseinv
