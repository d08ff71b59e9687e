# INPUTS
foreach name {WIRCO_LIBERTY WIRCO_VERILOG WIRCO_TOP WIRCO_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name must be set"
  }
}

read_liberty $::env(WIRCO_LIBERTY)
read_verilog $::env(WIRCO_VERILOG)
link_design $::env(WIRCO_TOP)
read_spef $::env(WIRCO_SPEF)

# NET REPORTS
# report_net prints two digits unless told otherwise, too few for type I's 0.0102 pF wires.
puts "units [sta::unit_scale_abbrev_suffix capacitance]"
foreach net [get_nets *] {
  set name [get_full_name $net]
  puts "begin report_net $name"
  report_net -digits 10 $name
  puts "end report_net $name"
}
