# ----------------------------------------------------------------------------
# constraint.sdc  clocks and exceptions of tune_fll
# ----------------------------------------------------------------------------
current_design tune_fll

# clocks
# mclk is constrained above the fastest the master can give (250 MHz).
set refclk_period 8.0
set mclk_period   4.0

create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name mclk   -period $mclk_period   [get_ports mclk]
set_clock_groups -asynchronous -group {refclk} -group {mclk}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
# rstn and tune_auto only reach the reset synchronisers, whose release is
# timed inside each clock domain.
set_false_path -from [get_ports {rstn tune_auto}]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay [expr {0.2 * $refclk_period}] -clock refclk [all_outputs]
