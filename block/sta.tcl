# unleak routed block: OpenSTA at one corner on the routed netlist with extracted parasitics.
# Environment: UNLEAK_LIBERTY (one or more files), UNLEAK_NETLIST, UNLEAK_TOP, UNLEAK_SDC, UNLEAK_SPEF,
# UNLEAK_CORNER, UNLEAK_CLOCK_PORT (the clock input), UNLEAK_CLOCK_OUTPUTS (the clock outputs of the
# netlist, space-separated). Each report section is opened by a line "unleak: section NAME" so that
# block/sta.py can tell a missing section from an empty one.
foreach v {UNLEAK_LIBERTY UNLEAK_NETLIST UNLEAK_TOP UNLEAK_SDC UNLEAK_SPEF UNLEAK_CORNER UNLEAK_CLOCK_PORT
           UNLEAK_CLOCK_OUTPUTS} {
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
puts "unleak: section clock_arrival"
# Per clock output and edge of the clock input: the latest path (max, the late cell derate) from that
# edge of the clock input port to the output port, as one line
#   clock_arrival OUT from rise|fall start PIN T0 end PIN ^|v T1
# (T0 the arrival at the clock input, T1 at the output, both in ns; ^/v the output's edge). A pair with
# no path, or more than one, prints "paths N" instead, which block/sta.py refuses.
set ck [get_ports $::env(UNLEAK_CLOCK_PORT)]
foreach o $::env(UNLEAK_CLOCK_OUTPUTS) {
  foreach rf {rise fall} {
    set pes [find_timing_paths -${rf}_from $ck -to [get_ports $o] -path_delay max -group_path_count 1 \
               -endpoint_path_count 1]
    if {[llength $pes] != 1} {
      puts "clock_arrival $o from $rf paths [llength $pes]"
      continue
    }
    set pe [lindex $pes 0]
    set sp [[$pe path] start_path]
    puts "clock_arrival $o from $rf start [get_full_name [$sp pin]] [sta::format_time [$sp arrival] 4]\
 end [get_full_name [$pe pin]] [$pe end_transition] [sta::format_time [$pe data_arrival_time] 4]"
  }
}
puts "unleak: section end"
