read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_DATABASE)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(TIMING_CORNER)"
report_units
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay min_max -group_path_count 3 -digits 4 > $::env(TIMING_PATHS)
