# LOAD
read_db $::env(LATREL_ODB)
read_liberty $::env(LATREL_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(LATREL_SDC)
read_spef $::env(LATREL_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# REPORTS
set report $::env(LATREL_REPORT)
puts "== derates"
write_sdc -no_timestamp $report.sdc

puts "== setup"
report_checks -path_delay max -group_path_count 4 -endpoint_path_count 1 -format full_clock_expanded -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 4 -endpoint_path_count 1 -format full_clock_expanded -digits 4
puts "== unconstrained"
check_setup -verbose -unconstrained_endpoints
puts "== end"
