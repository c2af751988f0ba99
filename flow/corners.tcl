# one corner per session, so no latency mixes two corners
set results $::env(RESULTS_DIR)
set corner $::env(PUFTICK_CORNER)

read_liberty $::env(PUFTICK_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(PUFTICK_SDC)
read_spef $results/6_final.spef

set report [open $::env(REPORTS_DIR)/6_corner_$corner.rpt w]
puts $report "corner $corner"

# slack with the derate
report_worst_slack -max -digits 4 > $::env(REPORTS_DIR)/6_corner_${corner}_setup.txt
report_worst_slack -min -digits 4 > $::env(REPORTS_DIR)/6_corner_${corner}_hold.txt
foreach side {setup hold} {
  set handle [open $::env(REPORTS_DIR)/6_corner_${corner}_$side.txt]
  puts -nonewline $report [read $handle]
  close $handle
}

# alignment delays without the derate
unset_timing_derate
proc span {pins properties} {
  set values {}
  foreach pin $pins {
    foreach property $properties { lappend values [get_property $pin $property] }
  }
  return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
puts $report "clock_to_counter_ns [span [get_pins count_a*/Q] {arrival_min_rise arrival_min_fall arrival_max_rise arrival_max_fall}]"
puts $report "event_to_capture_ns [span [get_pins {start_a*/CLK stop_a*/CLK}] {arrival_min_rise arrival_max_rise}]"
close $report
