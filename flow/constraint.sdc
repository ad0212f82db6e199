# ============================================================================
# constraint.sdc -- trim_ctrl timing, tester clock at 10 MHz
# ============================================================================
current_design trim_ctrl

set clock_period 100.0
set io_share     0.2

create_clock -name tclk -period $clock_period [get_ports tclk]
set_clock_uncertainty 0.5 [get_clocks tclk]

# The tester and the fuse bank change their inputs away from the clock edge,
# and CODE, DONE and trim_on are read one period later at the most.
set_input_delay  [expr $clock_period * $io_share] -clock tclk [delete_from_list [all_inputs] [get_ports {tclk trst_n}]]
set_output_delay [expr $clock_period * $io_share] -clock tclk [all_outputs]
set_input_delay  [expr $clock_period * $io_share] -clock tclk [get_ports trst_n]

set_driving_cell -lib_cell sg13g2_buf_1 [delete_from_list [all_inputs] [get_ports tclk]]
set_load 0.02 [all_outputs]

# 5% on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05
