# PROJECT: the project's root, from flow/flow.py
export DESIGN_NAME     = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT)/rtl/,accum.sv spread.sv freq_count.sv band_search.sv duty_trim.sv \
                         lockdet.sv regs.sv seq.sv mdll_ctrl.sv)
export SDC_FILE      = $(PROJECT)/flow/mdll_ctrl.sdc
# SDC_FILE is unset after the tree
export MDLL_SDC      = $(PROJECT)/flow/mdll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS    = -noabc
# the kit's full-adder map gives slow ripple chains here
export ADDER_MAP_FILE =

# slow: lowest supply, hot; fast: highest supply, cold (each beyond the specification's 1.71 to 1.89 V)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.55
# the router's passes, bounded for the bench's time: some 3,400 met1 and met2 shorts and spacings were
# left after three of them here (25% and 0.45 did no better)
export DETAILED_ROUTE_END_ITERATION = 2
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 5
export OR_SEED           = 1

# timing repair after the SDC is read again on the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL   = $(PROJECT)/flow/post_cts.tcl
