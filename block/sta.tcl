# unleak routed block: OpenSTA at one corner on the routed netlist with extracted parasitics.
# Environment: UNLEAK_LIBERTY (one or more files), UNLEAK_NETLIST, UNLEAK_TOP, UNLEAK_SDC, UNLEAK_SPEF,
# UNLEAK_CORNER. Each report section is opened by a line "unleak: section NAME" so that
# block/sta.py can tell a missing section from an empty one.
foreach v {UNLEAK_LIBERTY UNLEAK_NETLIST UNLEAK_TOP UNLEAK_SDC UNLEAK_SPEF UNLEAK_CORNER} {
  if {![info exists ::env($v)]} { error "unleak: $v is not set" }
}
foreach f $::env(UNLEAK_LIBERTY) { read_liberty $f }
# the SDC and every report in ns and pF, whatever units the Liberty uses
set_cmd_units -time ns -capacitance pF
read_verilog $::env(UNLEAK_NETLIST)
link_design $::env(UNLEAK_TOP)
read_sdc -echo $::env(UNLEAK_SDC)
read_spef $::env(UNLEAK_SPEF)

puts "unleak: corner $::env(UNLEAK_CORNER)"
puts "unleak: section units"
report_units
puts "unleak: section annotation"
report_parasitic_annotation -report_unannotated
puts "unleak: section check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "unleak: section setup"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 4
puts "unleak: section hold"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 4
puts "unleak: section worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
puts "unleak: section limits"
report_check_types -max_slew -max_capacitance -max_fanout -verbose -digits 4
puts "unleak: section violations"
puts "unleak: max_slew_violations [sta::max_slew_violation_count]"
puts "unleak: max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "unleak: max_fanout_violations [sta::max_fanout_violation_count]"
puts "unleak: section end"
