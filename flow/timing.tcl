# Final timing at one corner with the derate
foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts "missing $name"
    exit 1
  }
}
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
