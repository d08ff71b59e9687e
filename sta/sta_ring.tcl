source [file join [file dirname [file normalize [info script]]] ring_path.tcl]
source [file join [file dirname [file normalize [info script]]] read_inputs.tcl]

# INPUTS
foreach name {WIRCO_LIBERTY WIRCO_VERILOG WIRCO_TOP WIRCO_SPEF WIRCO_STAGE_ARCS WIRCO_RING_LOAD} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name must be set"
  }
}
set settle_ps 0.01
set max_passes 20

read_inputs

# ANNOTATION
# Every driver but the input ports must have its net's parasitics from the SPEF.
puts "begin report_parasitic_annotation"
report_parasitic_annotation -report_unannotated
puts "end report_parasitic_annotation"

puts "while timing $::env(WIRCO_TOP)"
puts "units time [sta::unit_scale_abbrev_suffix time] capacitance [sta::unit_scale_abbrev_suffix capacitance]"

# Named although it is the default, because two_pole and arnoldi move type IV's ring path by 5 % to 20 %.
set_delay_calculator dmp_ceff_elmore
puts "delay_calculator dmp_ceff_elmore"

# RING PORTS
# The NAND's B pin closes the ring, so ring_out carries its rise and fall capacitance.
lassign $::env(WIRCO_RING_LOAD) load_rise load_fall
set_case_analysis 1 [get_ports en]
set_load -rise $load_rise [get_ports ring_out]
set_load -fall $load_fall [get_ports ring_out]
puts [format "ring_load %.9g %.9g" $load_rise $load_fall]

# RING_IN SLEWS
# Fixed slews, when given in ps, stand in for the iteration.
if { [info exists ::env(WIRCO_RING_IN_SLEWS_PS)] && $::env(WIRCO_RING_IN_SLEWS_PS) ne "" } {
  lassign $::env(WIRCO_RING_IN_SLEWS_PS) rise_ps fall_ps
  set slews [list fixed [expr { $rise_ps * 1e-3 }] [expr { $fall_ps * 1e-3 }]]
} else {
  set slews [settle_ring_slews ring_out_slews $max_passes [expr { $settle_ps * 1e-3 }]]
}
lassign $slews passes slew_rise slew_fall
set_ring_in_slews $slew_rise $slew_fall
puts [format "ring_in_slew %s %.9g %.9g" $passes $slew_rise $slew_fall]

# RING PATH
puts [format "traversal %.9g %.9g" [ring_traversal rise fall] [ring_traversal fall rise]]

# STAGE ARCS
foreach {from to} $::env(WIRCO_STAGE_ARCS) {
  puts "begin report_dcalc $from $to"
  report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 6
  puts "end report_dcalc"
}
