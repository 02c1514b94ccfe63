read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_DATABASE)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(TIMING_CORNER)"
puts "liberty [file tail $::env(TIMING_LIBERTY)]"
report_units
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# TIMED OUTPUTS
foreach port {SDO DONE} {
  set slack_max [get_property [get_ports $port] slack_max]
  set slack_min [get_property [get_ports $port] slack_min]
  puts "port $port slack max $slack_max min $slack_min"
}

# ELECTRICAL CHECKS
# Marker lines enclose each list of violators, so that an empty list can be told from a check
# that never ran. The limit is that of the worst pin, and 1e30 means no limit at all. The
# violators are counted from the report because sta::max_fanout_violation_count crashes this
# OpenROAD outside the flow once a fanout limit is set.
foreach check {max_slew max_capacitance max_fanout} {
  puts "check $check limit [sta::${check}_check_limit]"
  report_check_types -$check -violators -digits 4 -no_line_splits
  puts "end $check"
}

report_checks -path_delay min_max -group_path_count 3 -digits 4 > $::env(TIMING_PATHS)
