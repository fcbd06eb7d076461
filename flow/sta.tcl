set results $::env(RESULTS)
set out $::env(OUT)
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_tech.lef
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_stdcell.lef
# One Liberty corner a session, so that no clock latency mixes corners
read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops \
  -generated_clocks -multiple_clock > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

# SLACK AND ELECTRICAL LIMITS
puts "figure setup_slack_ns [sta::worst_slack -max]"
puts "figure hold_slack_ns [sta::worst_slack -min]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"

# DERATE
# The worst path's data delay, from its startpoint to its endpoint, is timed again with the derate
# removed, so the figure is the derate that the flow's constraints really apply.
proc data_delay {path_end} {
  set points [get_property $path_end points]
  return [expr {1e9 * ([[lindex $points end] arrival] - [[lindex $points 0] arrival])}]
}

set derated {}
foreach minmax {max min} {
  set path_end [lindex [find_timing_paths -path_delay $minmax -sort_by_slack] 0]
  set first [get_property [lindex [get_property $path_end points] 0] pin]
  set last [get_property [lindex [get_property $path_end points] end] pin]
  lappend derated $minmax $first $last [data_delay $path_end]
}
unset_timing_derate
foreach {minmax first last delay} $derated {
  set plain [data_delay [lindex [find_timing_paths -path_delay $minmax -through $first -to $last] 0]]
  puts "figure ${minmax}_data_delay_derated_ns $delay"
  puts "figure ${minmax}_data_delay_plain_ns $plain"
}
