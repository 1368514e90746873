# tulse_cal at the macro clock, 50 MHz
current_design tulse_cal

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# q comes from the macro's read, which the specification allows 6 ns after the rising edge
set user_inputs [list [get_ports rst_n] [get_ports cal_req] [get_ports cen] [get_ports wen] \
                     [get_ports {a[*]}] [get_ports {d[*]}]]
set_input_delay -clock clk -max 4.0 $user_inputs
set_input_delay -clock clk -min 0.0 $user_inputs
set_input_delay -clock clk -max 6.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {q[*]}]

set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
