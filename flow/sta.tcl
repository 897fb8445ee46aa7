set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow arcs.tcl]

read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_ODB)
read_sdc [file join $root flow constraint.sdc]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(FLOW_RULES)
write_spef $env(FLOW_SPEF)
read_spef $env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# constraints
set checks [file rootname $env(FLOW_SPEF)].checks
check_setup -verbose > $checks
set channel [open $checks]
set warnings [regexp -all -line {^Warning} [read $channel]]
close $channel

# reports
check_antennas
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "result setup_slack_ns [sta::worst_slack -max]"
puts "result hold_slack_ns [sta::worst_slack -min]"
puts "result max_slew [sta::max_slew_violation_count]"
puts "result max_capacitance [sta::max_capacitance_violation_count]"
puts "result max_fanout [sta::max_fanout_violation_count]"
puts "result antenna [ant::antenna_violation_count]"
puts "result constraint_warnings $warnings"
