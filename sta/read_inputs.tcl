# READ INPUTS
# Each read is preceded by a step line, which the bench quotes with the tool's first error.
proc read_inputs {} {
  puts "while reading Liberty $::env(WIRCO_LIBERTY)"
  read_liberty $::env(WIRCO_LIBERTY)
  puts "while reading Verilog $::env(WIRCO_VERILOG)"
  read_verilog $::env(WIRCO_VERILOG)
  puts "while linking $::env(WIRCO_TOP)"
  link_design $::env(WIRCO_TOP)
  puts "while reading SPEF $::env(WIRCO_SPEF)"
  read_spef $::env(WIRCO_SPEF)
}
