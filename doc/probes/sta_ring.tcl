set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set spef $::env(PROBE_SPEF)
set settle_ns 1e-5
set max_passes 20

# NAND B PIN CAPACITANCE
proc pin_capacitance {liberty cell pin edge} {
  set handle [open $liberty]
  set text [read $handle]
  close $handle
  set cell_at [string first "cell (\"$cell\")" $text]
  if {$cell_at < 0} {
    error "no cell $cell in $liberty"
  }
  set pin_at [string first "pin (\"$pin\")" $text $cell_at]
  set next_cell [string first "cell (" $text [expr {$cell_at + 1}]]
  if {$pin_at < 0 || ($next_cell >= 0 && $pin_at > $next_cell)} {
    error "no pin $pin in $cell"
  }
  set next_pin [string first "pin (" $text [expr {$pin_at + 1}]]
  set block [string range $text $pin_at $next_pin]
  if {[regexp -all -line "^\\s*${edge}_capacitance\\s*:\\s*(\[0-9.eE+-\]+)\\s*;" $block] != 1} {
    error "$cell/$pin has no single ${edge}_capacitance"
  }
  regexp -line "^\\s*${edge}_capacitance\\s*:\\s*(\[0-9.eE+-\]+)\\s*;" $block -> value
  return $value
}

set load_rise [pin_capacitance $liberty sky130_fd_sc_hd__nand2_4 B rise]
set load_fall [pin_capacitance $liberty sky130_fd_sc_hd__nand2_4 B fall]

# DESIGN
read_liberty $liberty
read_verilog doc/probes/rosc_cut.v
link_design rosc_cut
read_spef $spef
set_case_analysis 1 [get_ports en]
set_load -rise $load_rise [get_ports ring_out]
set_load -fall $load_fall [get_ports ring_out]

# SLEW ITERATION
# A rising edge at ring_out is the rising edge that reaches B in the closed ring, so each edge takes its own slew.
set slew_rise 0.0
set slew_fall 0.0
set settled 0
for {set pass 1} {$pass <= $max_passes} {incr pass} {
  set_input_transition -rise $slew_rise [get_ports ring_in]
  set_input_transition -fall $slew_fall [get_ports ring_in]
  set out_rise [get_property [get_ports ring_out] slew_max_rise]
  set out_fall [get_property [get_ports ring_out] slew_max_fall]
  set change [expr {max(abs($out_rise - $slew_rise), abs($out_fall - $slew_fall))}]
  set slew_rise $out_rise
  set slew_fall $out_fall
  if {$change < $settle_ns} {
    set settled 1
    break
  }
}
if {!$settled} {
  error "ring_out slew still moving by $change ns after $max_passes passes"
}

# RING-PATH DELAY
proc traversal {from_edge to_edge} {
  set ends [find_timing_paths -unconstrained -${from_edge}_from [get_ports ring_in] -${to_edge}_to [get_ports ring_out]]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from ring_in $from_edge to ring_out $to_edge"
  }
  set last [lindex [get_property [lindex $ends 0] points] end]
  return [get_property $last arrival]
}

set delay_rise [traversal rise fall]
set delay_fall [traversal fall rise]
set ring_path [expr {($delay_rise + $delay_fall) / 2.0}]

puts [format "spef %s" $spef]
puts [format "load rise %.6f pF fall %.6f pF" $load_rise $load_fall]
puts [format "slew passes %d, ring_in slew rise %.2f ps fall %.2f ps" $pass [expr {$slew_rise * 1e3}] [expr {$slew_fall * 1e3}]]
puts [format "traversal rise %.2f ps fall %.2f ps, ring path %.2f ps" [expr {$delay_rise * 1e3}] [expr {$delay_fall * 1e3}] [expr {$ring_path * 1e3}]]
