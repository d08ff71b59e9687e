source [file join [file dirname [file normalize [info script]]] layer_rc_report.tcl]

read_tech_and_liberty

# WRITTEN LAYER RC
# Without -corner, set_layer_rc rewrites the db layers, which the report reads back.
require_file_variables {WIRCO_LAYER_RC}
puts "while sourcing layer RC $::env(WIRCO_LAYER_RC)"
source $::env(WIRCO_LAYER_RC)

print_layer_rc
