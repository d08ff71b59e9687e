source [file join [file dirname [file normalize [info script]]] layer_rc_report.tcl]

read_tech_and_liberty
print_layer_rc
