# ----------------------------------------------------------------------------
# report.tcl  slack of the routed block at slow and fast
# ----------------------------------------------------------------------------
set platform $::env(FLL_PLATFORM)
set corners  {slow fast}
set libs(slow) $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set libs(fast) $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# design
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $libs($corner)
}
read_db $::env(FLL_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLL_SDC)

# parasitics
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set spef [file rootname $::env(FLL_ODB)].spef
write_spef $spef
foreach corner $corners {
  read_spef -corner $corner $spef
}

# slack
foreach corner $corners {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
