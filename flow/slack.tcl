# Worst slack at one corner
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Refuse a figure that leaves paths out
sta::redirect_string_begin
check_setup -verbose
set setup_issues [string trim [sta::redirect_string_end]]
if { $setup_issues ne "" } {
  puts $setup_issues
  puts "slack: constraints leave paths untimed"
  exit 1
}

# Keep the worst paths for the record
report_checks -path_delay max -group_path_count 3 -digits 4 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 3 -digits 4 >> $::env(FLOW_PATHS)

puts "slack: setup [sta::worst_slack -max] hold [sta::worst_slack -min]"
