set results $::env(RESULTS_DIR)

read_liberty $::env(PUFTICK_LIB)
read_db $results/6_final.odb
# The clock is virtual, because the tool gives a clock network its clock's full rate and
# would clock every gated register at 400 MHz. Every pin takes its rate from the VCD.
create_clock -name reference -period 2.5
set_load 0.005 [all_outputs]
read_spef $results/6_final.spef
read_vcd -scope $::env(PUFTICK_SCOPE) $::env(PUFTICK_VCD)

report_power -digits 5

# the cell that drives a net, or the port's name
proc driver_of {net} {
  foreach pin [get_pins -quiet -of_objects $net] {
    if {[get_property $pin direction] == "output"} { return [get_property $pin full_name] }
  }
  foreach port [get_ports -quiet -of_objects $net] {
    return [get_property $port name]
  }
  return ""
}

proc is_tree_buffer {name} {
  return [regexp {^(clkbuf|clkload)} $name]
}

# follow a clock net up through the tree buffers to the port or clock gate that feeds it
proc clock_root {net} {
  for {set step 0} {$step < 32} {incr step} {
    set driver [driver_of $net]
    if {[string first / $driver] < 0} { return $driver }
    set cell [file dirname $driver]
    set inputs [get_pins -of_objects [get_cells $cell] -filter "direction == input"]
    if {![is_tree_buffer $cell] && [llength $inputs] != 1} { return $cell }
    if {[lsearch -exact $::gates $cell] >= 0} { return $cell }
    set net [get_nets -of_objects $inputs]
  }
  error "clock tree deeper than 32 buffers"
}

# clock gates: each latch and the AND that its output drives
set gates {}
foreach latch [get_cells -filter "ref_name =~ sg13g2_dl*"] {
  lappend gates [get_property $latch full_name]
  foreach pin [get_pins -of_objects [get_nets -of_objects [get_pins -of_objects $latch -filter "direction == output"]]] {
    if {[get_property $pin direction] == "input"} { lappend gates [file dirname [get_property $pin full_name]] }
  }
}

# the combinational cones of the counters and of the stamp datapath, back to registers and ports
proc cone {patterns} {
  set cells {}
  set pending {}
  foreach pattern $patterns {
    foreach pin [get_pins -quiet $pattern/D] { lappend pending $pin }
  }
  while {[llength $pending] > 0} {
    set pin [lindex $pending end]
    set pending [lrange $pending 0 end-1]
    set driver [driver_of [get_nets -of_objects $pin]]
    if {[string first / $driver] < 0} { continue }
    set cell [get_cells [file dirname $driver]]
    set name [get_property $cell full_name]
    if {[info exists seen($name)]} { continue }
    set seen($name) 1
    if {[llength [get_pins -quiet -of_objects $cell -filter "is_clock == 1"]] > 0} { continue }
    lappend cells $name
    foreach input [get_pins -of_objects $cell -filter "direction == input"] { lappend pending $input }
  }
  return [lsort -unique $cells]
}
set counter_cone [cone {count_a* count_b*}]
set data_cone [cone $::env(PUFTICK_DATA)]

set corner [sta::cmd_scene]
foreach group {free_running_tree free_running_registers counter_logic clock_gates gated_tree gated_registers
               capture_registers encoders_subtractors repair_buffers control} {
  set power($group) 0.0
  set count($group) 0
}

foreach cell [get_cells *] {
  set name [get_property $cell full_name]
  set ref [get_property $cell ref_name]
  if {[regexp {^sg13g2_(fill|decap|antenna)} $ref]} { continue }
  set clock_pins [get_pins -quiet -of_objects $cell -filter "is_clock == 1"]
  if {[lsearch -exact $gates $name] >= 0} {
    set group clock_gates
  } elseif {[is_tree_buffer $name]} {
    set root [clock_root [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]]
    set group [expr {$root == "clk" ? "free_running_tree" : "gated_tree"}]
  } elseif {[llength $clock_pins] > 0} {
    set root [clock_root [get_nets -of_objects $clock_pins]]
    if {$root == "clk"} {
      set group free_running_registers
    } elseif {$root == "flag_start" || $root == "flag_stop"} {
      set group capture_registers
    } else {
      set group gated_registers
    }
  } elseif {[regexp {^(hold|rebuffer|split|wire|input|output|max_|load_slew|place)} $name]} {
    set group repair_buffers
  } elseif {[lsearch -sorted $counter_cone $name] >= 0} {
    set group counter_logic
  } elseif {[lsearch -sorted $data_cone $name] >= 0} {
    set group encoders_subtractors
  } else {
    set group control
  }
  set result [sta::instance_power $cell $corner]
  set power($group) [expr {$power($group) + [lindex $result 3]}]
  incr count($group)
}

set total 0.0
set cells 0
foreach group [array names power] {
  set total [expr {$total + $power($group)}]
  incr cells $count($group)
}
foreach group {free_running_tree free_running_registers counter_logic clock_gates gated_tree gated_registers
               capture_registers encoders_subtractors repair_buffers control} {
  puts [format "group %-24s cells %4d  power_uw %8.2f" $group $count($group) [expr {$power($group) * 1e6}]]
}
puts [format "group %-24s cells %4d  power_uw %8.2f" total $cells [expr {$total * 1e6}]]
