# ============================================================================
# timing.tcl  routed ctrl timed at one corner
# ============================================================================
foreach name {LIBERTY RESULTS} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(RESULTS)

read_liberty $::env(LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# ---- 5 % derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- slack ----
# An unconstrained design reports an infinite slack, which must not pass.
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no timed path (slack $slack)"
  }
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ---- antenna ----
set antenna [check_antennas]

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "antenna_violations = $antenna"
