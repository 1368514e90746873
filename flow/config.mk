# tulse_cal on sky130hd, stock OpenROAD flow (flow/run_flow.sh)
export DESIGN_NAME     = tulse_cal
export DESIGN_NICKNAME = tulse_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TULSE_ROOT)/rtl/tulse_cal.sv
export SDC_FILE           = $(TULSE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.6

# slow and fast corners, repaired and reported together. The cold ss view is the slow one: on
# this block it leaves 0.34 ns less setup slack than ss at 100 C and the same supply.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# pins two met3 tracks apart gave metal spacing errors at the die edge, so spread them
export PLACE_PINS_ARGS = -min_distance 3
