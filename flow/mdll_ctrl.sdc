current_design mdll_ctrl

# REF at 100 MHz
create_clock -name REF -period 10.0 [get_ports ref_clk]
# divider's Q (ring domain): one wrap a REF period in lock; in a free run at the fastest code
# (0.76 ns ring period, N = 6) 4.6 ns
create_clock -name DIVQ -period 4.5 [get_ports div_q]
# crossings pass the Gray synchroniser
set_clock_groups -asynchronous -group REF -group DIVQ
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# port budgets from the tree's mean arrival ('-clock' alone before the tree)
source /opt/signoff/sdc.tcl
set ref_at [at_mean_arrival REF]
set divq_at [at_mean_arrival DIVQ]

# PD, duty comparator and select window: settled 0.1 to 2 ns after REF's rise, captured on its fall
# (design review R9)
set_input_delay {*}$ref_at -max 2.0 [get_ports {early duty_hi inj}]
set_input_delay {*}$ref_at -min 0.1 [get_ports {early duty_hi inj}]
# Johnson bits
set_input_delay {*}$divq_at 0.5 [get_ports {div_state[*]}]
# straps and register port
set_input_delay {*}$ref_at 2.0 [get_ports {strap_* nsel_in preset_* wr_en addr[*] wdata[*]}]
# asynchronous reset, into its synchroniser
set_false_path -from [get_ports rstn]

# codes and controls: registered, settled 2 ns before the next REF rise
set_output_delay {*}$ref_at -max 2.0 [all_outputs]
set_output_delay {*}$ref_at -min 0.0 [all_outputs]
