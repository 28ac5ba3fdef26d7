# Worst slacks of the routed logic with one Liberty corner loaded
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

puts "== clocks"
report_clock_properties
puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -format slack_only -digits 4
puts "== hold"
report_checks -path_delay min -format slack_only -digits 4
puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end"

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $::env(SLACK_PATHS)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> $::env(SLACK_PATHS)
