# Ninta sequencer timing at one corner

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Derate every cell and net delay by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Report the worst paths, the electrical limits and the constraints
set paths [file rootname $::env(REPORT)].paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} > $paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
check_setup -verbose >> $paths

# Write the figures
proc slack_ns {kind} {
  set slack [sta::worst_slack_cmd $kind]
  if {$slack > 1e-6} {
    return "none"
  }
  return [format "%.4f" [expr {$slack * 1e9}]]
}
proc worst_path {kind} {
  set path [lindex [find_timing_paths -path_delay $kind -sort_by_slack -group_path_count 1] 0]
  if {$path eq ""} {
    return [list none none]
  }
  return [list [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
}
set report [open $::env(REPORT) w]
puts $report "liberty $::env(LIBERTY)"
puts $report "setup_slack_ns [slack_ns max]"
puts $report "hold_slack_ns [slack_ns min]"
lassign [worst_path max] from to
puts $report "setup_from $from"
puts $report "setup_to $to"
lassign [worst_path min] from to
puts $report "hold_from $from"
puts $report "hold_to $to"
close $report
