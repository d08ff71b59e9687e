# INPUTS
proc require_file_variables { names } {
  foreach name $names {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
      error "$name must name a file"
    }
  }
}

# The Liberty sets the kohm and pF display units, so it is read before any value is converted, set_layer_rc
# values included.
proc read_tech_and_liberty {} {
  require_file_variables {WIRCO_TECH_LEF WIRCO_LIBERTY}
  puts "while reading tech LEF $::env(WIRCO_TECH_LEF)"
  read_lef $::env(WIRCO_TECH_LEF)
  puts "while reading Liberty $::env(WIRCO_LIBERTY)"
  read_liberty $::env(WIRCO_LIBERTY)
}

# REPORT
proc print_layer_rc {} {
  puts "while reporting the layer RC"

  # Three-digit table
  puts "begin report_layer_rc"
  report_layer_rc
  puts "end report_layer_rc"

  # Full precision
  # Same path as report_layer_rc without -corner, printed with 17 digits.
  set tech [est::get_db_tech_checked]
  ord::ensure_units_initialized
  set routing_layers [$tech getRoutingLayerCount]
  set res_convert [expr {[sta::resistance_sta_ui 1.0] / [sta::distance_sta_ui 1.0]}]
  set cap_convert [expr {[sta::capacitance_sta_ui 1.0] / [sta::distance_sta_ui 1.0]}]

  puts [format "units %s %s %s" [sta::unit_scale_abbrev_suffix "resistance"] \
    [sta::unit_scale_abbrev_suffix "capacitance"] [sta::unit_scale_abbrev_suffix "distance"]]
  puts "routing_layers $routing_layers"
  for { set i 1 } { $i <= $routing_layers } { incr i } {
    set layer [$tech findRoutingLayer $i]
    lassign [est::dblayer_wire_rc $layer] layer_wire_res layer_wire_cap
    puts [format "layer_rc %s %.17g %.17g" [$layer getName] \
      [expr {$layer_wire_res * $res_convert}] [expr {$layer_wire_cap * $cap_convert}]]
  }
}
