read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TOLVEX_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

set report $::env(TIMING_REPORT)
check_setup -verbose > $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
