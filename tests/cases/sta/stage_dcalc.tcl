# INPUTS
foreach name {WIRCO_LIBERTY WIRCO_VERILOG WIRCO_TOP WIRCO_STAGES WIRCO_RISE_SLEW WIRCO_FALL_SLEW WIRCO_RING_OUT_LOAD} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name must be set"
  }
}

read_liberty $::env(WIRCO_LIBERTY)
read_verilog $::env(WIRCO_VERILOG)
link_design $::env(WIRCO_TOP)

# Without a SPEF every stage drives a lumped load, and OpenSTA prints no Pi model line.
if { [info exists ::env(WIRCO_SPEF)] && $::env(WIRCO_SPEF) ne "" } {
  read_spef $::env(WIRCO_SPEF)
}

# CUT RING
set_delay_calculator dmp_ceff_elmore
set_case_analysis 1 [get_ports en]
set_load $::env(WIRCO_RING_OUT_LOAD) [get_ports ring_out]
set_input_transition -rise $::env(WIRCO_RISE_SLEW) [get_ports ring_in]
set_input_transition -fall $::env(WIRCO_FALL_SLEW) [get_ports ring_in]

# STAGE ARCS
foreach {instance pin} $::env(WIRCO_STAGES) {
  report_dcalc -from [get_pins $instance/$pin] -to [get_pins $instance/Y] -digits 6
}
