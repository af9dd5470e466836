foreach name {FLOW_ODB FLOW_LIB FLOW_RCX FLOW_SDC FLOW_OUT} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

# one corner a session, so no latency mixes the corners
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
set spef [file join $::env(FLOW_OUT) pll_ctrl.spef]
write_spef $spef

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# a load set after the parasitics is mistimed until they are read again
read_spef $spef

# reports
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > [file join $::env(FLOW_OUT) setup.rpt]
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > [file join $::env(FLOW_OUT) hold.rpt]
check_setup -verbose > [file join $::env(FLOW_OUT) check_setup.rpt]

puts "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
