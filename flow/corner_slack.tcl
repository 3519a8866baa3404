read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORT) w]
puts $report "liberty $::env(CORNER_LIB)"
puts $report "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report

report_parasitic_annotation

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -from [all_registers] -to [all_registers] -path_delay max -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
