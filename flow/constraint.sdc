current_design tcam_ctrl

set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the tree
# is built, because the host and the macro see the controller's own clock tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# host side, 20% of the period
set host_delay [expr {0.2 * $clk_period}]
set_input_delay $host_delay {*}$outside [get_ports {mode_lp req_valid req_write req_clear req_addr[*] req_value[*] req_care[*] req_key[*]}]
set_output_delay $host_delay {*}$outside [get_ports {req_ready rsp_valid rsp_hit rsp_addr[*] rsp_match[*]}]

# The host releases rst_n from a clk register, so recovery and removal are
# timed from a host input delay instead of being cut.
set_input_delay $host_delay {*}$outside [get_ports rst_n]

# searchline and precharge controls: ctrl_driver and searchline driver to 50% of the searchline
set_output_delay 0.35 {*}$outside [get_ports {sl_en_pre sl_en_main pch_pre_b pch_main lp}]
# key: the same drivers, settled before sl_en rises
set_output_delay 0.35 {*}$outside [get_ports {key[*]}]
# write path: bitlines are set a cycle ahead of the wordline, so the same budget holds
set_output_delay 0.35 {*}$outside [get_ports {wl_in[*] we wd1[*] wd0[*]}]

# The match lines are valid at the routed clock-port-to-pin launch of sl_en plus
# the row's pin-to-match delay, which flow/run.py works out and passes in, so
# this delay counts from the clock port. Match can change no earlier than the
# precharge turn-on at the falling edge after capture.
if {![info exists ::env(MATCH_INPUT_DELAY_NS)]} {
  error "MATCH_INPUT_DELAY_NS is not set"
}
set_input_delay -max $::env(MATCH_INPUT_DELAY_NS) -clock clk [get_ports {match[*]}]
set_input_delay -min [expr {0.5 * $clk_period}] -clock clk [get_ports {match[*]}]
