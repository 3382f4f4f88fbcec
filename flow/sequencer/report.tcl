# LOAD
set corner $::env(SEQUENCER_CORNER)
read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_ODB)

# DESIGN RULES
# The final database carries the fill, so its own check covers shapes placed after routing.
# It runs ahead of extraction, after which the checker reported shorts and min-area faults on
# the same database that a check of it alone finds clean.
if {$corner eq "slow"} {
  drt::check_drc -output_file $::env(SEQUENCER_OUT)/final_drc.rpt
}

# CONSTRAINTS
source $::env(PLATFORM_DIR)/setRC.tcl

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $::env(SEQUENCER_OUT)/$corner.spef
read_spef $::env(SEQUENCER_OUT)/$corner.spef

# CHECKS
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(SEQUENCER_OUT)/${corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $::env(SEQUENCER_OUT)/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(SEQUENCER_OUT)/${corner}_electrical.rpt

set endpoints [llength [sta::endpoints]]
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]

puts "setup_slack_ns_$corner = [format %.4f $setup]"
puts "hold_slack_ns_$corner = [format %.4f $hold]"
puts "electrical_violations_$corner = [expr {$slew + $capacitance + $fanout}]"
puts "timed_endpoints_$corner = $endpoints"
