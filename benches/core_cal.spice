* TULSE core inputs through the calibration logic, rtl/tulse_cal.sv as a Verilator model in d_cosim

* bench inputs and macro outputs to logic levels
.model tulse_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acal_in [clk in_rst_n in_cal_req in_cen in_wen in_a3 in_a2 in_a1 in_a0 in_d15 in_d14 in_d13 in_d12 in_d11
+ in_d10 in_d9 in_d8 in_d7 in_d6 in_d5 in_d4 in_d3 in_d2 in_d1 in_d0 q15 q14 q13 q12 q11 q10 q9
+ q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dig_clk dig_rst_n dig_cal_req dig_cen dig_wen dig_a3 dig_a2 dig_a1 dig_a0 dig_d15 dig_d14 dig_d13
+ dig_d12 dig_d11 dig_d10 dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_q15 dig_q14 dig_q13 dig_q12 dig_q11 dig_q10 dig_q9 dig_q8 dig_q7 dig_q6 dig_q5 dig_q4 dig_q3
+ dig_q2 dig_q1 dig_q0] tulse_cal_in

* The first vector is control_in (clk rst_n cal_req cen wen a[3:0]), the second data_in (d[15:0] q[15:0]),
* each most significant bit first. The output is status_out, in the order of tulse_cal_cosim.v, whose
* first three bits (cen, wen, calsel) come inverted.
.model tulse_cal_logic d_cosim simulation="$ROOT/build/cal/tulse_cal_cosim.so" delay=50p
acal [dig_clk dig_rst_n dig_cal_req dig_cen dig_wen dig_a3 dig_a2 dig_a1 dig_a0 dig_d15 dig_d14 dig_d13
+ dig_d12 dig_d11 dig_d10 dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_q15 dig_q14 dig_q13 dig_q12 dig_q11 dig_q10 dig_q9 dig_q8 dig_q7 dig_q6 dig_q5 dig_q4 dig_q3
+ dig_q2 dig_q1 dig_q0]
+ [~dig_mem_cen ~dig_mem_wen ~dig_mem_calsel dig_mem_a3 dig_mem_a2 dig_mem_a1 dig_mem_a0 dig_mem_code2
+ dig_mem_code1 dig_mem_code0 dig_ready dig_fault dig_clamp dig_mem_d15 dig_mem_d14 dig_mem_d13
+ dig_mem_d12 dig_mem_d11 dig_mem_d10 dig_mem_d9 dig_mem_d8 dig_mem_d7 dig_mem_d6 dig_mem_d5 dig_mem_d4
+ dig_mem_d3 dig_mem_d2 dig_mem_d1 dig_mem_d0] tulse_cal_logic

* logic levels back to analog, 50 ps edges
.model tulse_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
acal_out [dig_mem_cen dig_mem_wen dig_mem_calsel dig_mem_a3 dig_mem_a2 dig_mem_a1 dig_mem_a0 dig_mem_code2
+ dig_mem_code1 dig_mem_code0 dig_mem_d15 dig_mem_d14 dig_mem_d13 dig_mem_d12 dig_mem_d11 dig_mem_d10
+ dig_mem_d9 dig_mem_d8 dig_mem_d7 dig_mem_d6 dig_mem_d5 dig_mem_d4 dig_mem_d3 dig_mem_d2 dig_mem_d1
+ dig_mem_d0]
+ [mem_cen mem_wen mem_calsel mem_a3 mem_a2 mem_a1 mem_a0 mem_code2 mem_code1 mem_code0 mem_d15
+ mem_d14 mem_d13 mem_d12 mem_d11 mem_d10 mem_d9 mem_d8 mem_d7 mem_d6 mem_d5 mem_d4 mem_d3 mem_d2
+ mem_d1 mem_d0] tulse_cal_out
acal_status [dig_ready dig_fault dig_clamp] [ready fault clamp] tulse_cal_out

* the logic drives the macro through kit buffers
xbuf_cen mem_cen 0 0 vddx vddx cen sky130_fd_sc_hd__buf_4
xbuf_wen mem_wen 0 0 vddx vddx wen sky130_fd_sc_hd__buf_4
xbuf_calsel mem_calsel 0 0 vddx vddx calsel sky130_fd_sc_hd__buf_4
xbuf_a0 mem_a0 0 0 vddx vddx a0 sky130_fd_sc_hd__buf_4
xbuf_a1 mem_a1 0 0 vddx vddx a1 sky130_fd_sc_hd__buf_4
xbuf_a2 mem_a2 0 0 vddx vddx a2 sky130_fd_sc_hd__buf_4
xbuf_a3 mem_a3 0 0 vddx vddx a3 sky130_fd_sc_hd__buf_4
xbuf_d0 mem_d0 0 0 vddx vddx d0 sky130_fd_sc_hd__buf_4
xbuf_d1 mem_d1 0 0 vddx vddx d1 sky130_fd_sc_hd__buf_4
xbuf_d2 mem_d2 0 0 vddx vddx d2 sky130_fd_sc_hd__buf_4
xbuf_d3 mem_d3 0 0 vddx vddx d3 sky130_fd_sc_hd__buf_4
xbuf_d4 mem_d4 0 0 vddx vddx d4 sky130_fd_sc_hd__buf_4
xbuf_d5 mem_d5 0 0 vddx vddx d5 sky130_fd_sc_hd__buf_4
xbuf_d6 mem_d6 0 0 vddx vddx d6 sky130_fd_sc_hd__buf_4
xbuf_d7 mem_d7 0 0 vddx vddx d7 sky130_fd_sc_hd__buf_4
xbuf_d8 mem_d8 0 0 vddx vddx d8 sky130_fd_sc_hd__buf_4
xbuf_d9 mem_d9 0 0 vddx vddx d9 sky130_fd_sc_hd__buf_4
xbuf_d10 mem_d10 0 0 vddx vddx d10 sky130_fd_sc_hd__buf_4
xbuf_d11 mem_d11 0 0 vddx vddx d11 sky130_fd_sc_hd__buf_4
xbuf_d12 mem_d12 0 0 vddx vddx d12 sky130_fd_sc_hd__buf_4
xbuf_d13 mem_d13 0 0 vddx vddx d13 sky130_fd_sc_hd__buf_4
xbuf_d14 mem_d14 0 0 vddx vddx d14 sky130_fd_sc_hd__buf_4
xbuf_d15 mem_d15 0 0 vddx vddx d15 sky130_fd_sc_hd__buf_4
xbuf_code0 mem_code0 0 0 vddx vddx code0 sky130_fd_sc_hd__buf_4
xbuf_code1 mem_code1 0 0 vddx vddx code1 sky130_fd_sc_hd__buf_4
xbuf_code2 mem_code2 0 0 vddx vddx code2 sky130_fd_sc_hd__buf_4
