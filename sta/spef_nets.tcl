# INPUTS
foreach name {WIRCO_LIBERTY WIRCO_VERILOG WIRCO_TOP WIRCO_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name must be set"
  }
}

source [file join [file dirname [file normalize [info script]]] read_inputs.tcl]
read_inputs
puts "while reporting the nets of $::env(WIRCO_TOP)"

# NET REPORTS
# report_net prints two digits unless told otherwise, too few for type I's 0.0102 pF wires.
puts "units [sta::unit_scale_abbrev_suffix capacitance]"
foreach net [get_nets *] {
  set name [get_full_name $net]
  puts "begin report_net $name"
  report_net -digits 10 $name
  puts "end report_net $name"
}
