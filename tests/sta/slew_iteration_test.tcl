# Run as: sta -no_init -no_splash -exit tests/sta/slew_iteration_test.tcl (from the project root)
source [file join [file dirname [file normalize [info script]]] .. .. sta ring_path.tcl]

set failures 0
proc check { name condition } {
  if { ![uplevel 1 [list expr $condition]] } {
    puts "FAIL: $name"
    incr ::failures
  }
}

# STUBS
# Each takes the slews set at ring_in and returns those found at ring_out, in ns.
proc fixed_point { rise fall } {
  return [list $rise $fall]
}

# Moves by 1 ps a pass until pass 19, then holds, so the change first drops below 0.01 ps at pass 20.
set calls 0
proc slow_settle { rise fall } {
  incr ::calls
  set step [expr { min($::calls, 19) * 0.001 }]
  return [list [expr { 0.06 + $step }] [expr { 0.03 + $step }]]
}

proc never_settles { rise fall } {
  return [list [expr { $rise + 0.001 }] [expr { $fall + 0.00002 }]]
}

# Just over or just under the bound on one edge alone, every pass
proc fall_over_bound { rise fall } {
  return [list $rise [expr { $fall + 1.001e-5 }]]
}
proc rise_over_bound { rise fall } {
  return [list [expr { $rise + 1.001e-5 }] $fall]
}
proc rise_under_bound { rise fall } {
  return [list [expr { $rise + 0.999e-5 }] $fall]
}

# CASES
lassign [settle_ring_slews fixed_point 20 1e-5] passes rise fall
check "a fixed point settles in one pass" {$passes == 1 && $rise == 0.0 && $fall == 0.0}

lassign [settle_ring_slews slow_settle 20 1e-5] passes rise fall
check "a slow iteration settles at pass 20" {$passes == 20}
check "the settled slews are the last ones found" {abs($rise - 0.079) < 1e-12 && abs($fall - 0.049) < 1e-12}

set calls 0
check "the same iteration with 19 passes fails" {[catch {settle_ring_slews slow_settle 19 1e-5} message]}

check "an iteration that never settles fails" {[catch {settle_ring_slews never_settles 20 1e-5} message]}
check "the failure says how far the slew still moves" {[string match "*still moving by*after 20 passes*" $message]}

check "the fall edge alone keeps the iteration going" {[catch {settle_ring_slews fall_over_bound 20 1e-5} message]}
check "the rise edge alone keeps the iteration going" {[catch {settle_ring_slews rise_over_bound 20 1e-5} message]}
lassign [settle_ring_slews rise_under_bound 20 1e-5] passes rise fall
check "a change just under the bound settles" {$passes == 1}

if { $failures > 0 } {
  puts "slew iteration: $failures cases failed"
  exit 1
}
puts "slew iteration: every case as expected"
