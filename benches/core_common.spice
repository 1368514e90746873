* TULSE core in its bench surroundings: supplies with ripple, clock buffer, Q loads, trip reference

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

* The system's flop on each output, as the kit's sky130_fd_sc_hd__dfxtp_1 presents it: its D pin and
* its CLK pin each enter one inverter, sized as in the cell, and the rest of the flop sits behind
* those two. The two input stages give the pins' loads at a sixth of the flop's transistors.
.subckt qload clk d vgnd vpwr
xdn dn d vgnd vgnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ D input, as X21
xdp dn d vpwr vpwr sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ D input, as X5
xcn cn clk vgnd vgnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CLK input, as X18
xcp cn clk vpwr vpwr sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ CLK input, as X19
cdn dn vgnd 1f $ the master's pass gates behind the D inverter
ccn cn vgnd 4f $ the six gates that the cell's clock inverter drives
.ends qload

* each output drives the system's flop and some wire
xload0 clk q0 0 vddx qload
cw_q0 q0 0 10f
xload1 clk q1 0 vddx qload
cw_q1 q1 0 10f
xload2 clk q2 0 vddx qload
cw_q2 q2 0 10f
xload3 clk q3 0 vddx qload
cw_q3 q3 0 10f
xload4 clk q4 0 vddx qload
cw_q4 q4 0 10f
xload5 clk q5 0 vddx qload
cw_q5 q5 0 10f
xload6 clk q6 0 vddx qload
cw_q6 q6 0 10f
xload7 clk q7 0 vddx qload
cw_q7 q7 0 10f
xload8 clk q8 0 vddx qload
cw_q8 q8 0 10f
xload9 clk q9 0 vddx qload
cw_q9 q9 0 10f
xload10 clk q10 0 vddx qload
cw_q10 q10 0 10f
xload11 clk q11 0 vddx qload
cw_q11 q11 0 10f
xload12 clk q12 0 vddx qload
cw_q12 q12 0 10f
xload13 clk q13 0 vddx qload
cw_q13 q13 0 10f
xload14 clk q14 0 vddx qload
cw_q14 q14 0 10f
xload15 clk q15 0 vddx qload
cw_q15 q15 0 10f

* sense trip reference: the column's skewed inverter on steady supplies at both ripple levels,
* its input ramped slowly so that the trip can be read off where output equals input
vtrip_low trip_supply_low 0 {vdd-ripple/2}
vtrip_high trip_supply_high 0 {vdd+ripple/2}
vtrip_in trip_in 0 pwl(0 {0.1*vdd} {t_end} {0.9*vdd})
xtrip_low trip_in trip_out_low trip_supply_low 0 tulse_senseinv
xtrip_high trip_in trip_out_high trip_supply_high 0 tulse_senseinv
