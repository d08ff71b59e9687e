# SLEW ITERATION
# measure is a command prefix that takes the rise and fall slews set at ring_in and returns the rise and fall
# slews found at ring_out. A rising edge at ring_out is the rising edge that reaches ring_in in the closed ring.
proc settle_ring_slews { measure max_passes settle } {
  set rise 0.0
  set fall 0.0
  for { set pass 1 } { $pass <= $max_passes } { incr pass } {
    lassign [{*}$measure $rise $fall] out_rise out_fall
    set change [expr { max(abs($out_rise - $rise), abs($out_fall - $fall)) }]
    puts [format "slew_pass %d %.9g %.9g %.9g" $pass $out_rise $out_fall $change]
    set rise $out_rise
    set fall $out_fall
    if { $change < $settle } {
      return [list $pass $rise $fall]
    }
  }
  error "ring_out slew still moving by $change after $max_passes passes"
}

# RING PORTS
proc set_ring_in_slews { rise fall } {
  set_input_transition -rise $rise [get_ports ring_in]
  set_input_transition -fall $fall [get_ports ring_in]
}

proc ring_out_slews { rise fall } {
  set_ring_in_slews $rise $fall
  set port [get_ports ring_out]
  return [list [get_property $port slew_max_rise] [get_property $port slew_max_fall]]
}

# TRAVERSAL
proc ring_traversal { from_edge to_edge } {
  set paths [find_timing_paths -unconstrained -${from_edge}_from [get_ports ring_in] -${to_edge}_to [get_ports ring_out]]
  if { [llength $paths] != 1 } {
    error "[llength $paths] paths from ring_in $from_edge to ring_out $to_edge"
  }
  set last [lindex [get_property [lindex $paths 0] points] end]
  return [get_property $last arrival]
}
