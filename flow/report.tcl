# ROUTED DESIGN
set results $::env(RESULTS_DIR)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINTS
# Every endpoint must be timed, so any warning from check_setup stops the report.
check_setup -verbose > $::env(REPORTS_DIR)/faiqua_check_setup.rpt
set setup_file [open $::env(REPORTS_DIR)/faiqua_check_setup.rpt]
set setup_warnings [string trim [read $setup_file]]
close $setup_file
if { $setup_warnings ne "" } {
  puts $setup_warnings
  error "check_setup found untimed or badly constrained paths"
}

# TIMING
# Each figure is the worse of the two corners. A corner with nothing timed
# reads as an infinite slack, so it stops the report.
proc worst_slack { type } {
  set worst {}
  foreach corner {slow fast} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $type]
    if { $slack > 1e-6 } {
      error "no $type path timed at the $corner corner"
    }
    if { $worst eq {} || $slack < $worst } {
      set worst $slack
    }
  }
  return [sta::time_sta_ui $worst]
}

# FALLING EDGE
# cmp_fall is sampled on the falling edge of refclk, so a design that lost
# that register would time one edge only.
set falling [all_registers -fall_clock refclk -edge_triggered -cells]
if { [llength $falling] == 0 } {
  error "no register is clocked on the falling edge of refclk"
}
foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -from $falling -format full_clock_expanded
  report_checks -path_delay min_max -scenes $corner -to $falling -format full_clock_expanded
}

set setup_slack [worst_slack max]
set hold_slack [worst_slack min]
foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew capacitance fanout}
}

# VIOLATIONS
# The router's last report lists one "violation type" entry per marker.
set drc_file [open $::env(REPORTS_DIR)/5_route_drc.rpt]
set routing_violations [regexp -all -line {^\s*violation type:} [read $drc_file]]
close $drc_file
set antenna_violations [check_antennas]
set electrical_violations [expr {[sta::max_slew_violation_count]
                                 + [sta::max_capacitance_violation_count]}]
# The kit's Liberty sets no fanout limit, and counting fanout violations
# without one crashes this OpenROAD.
if { [sta::max_fanout_check_limit] < 1e30 } {
  incr electrical_violations [sta::max_fanout_violation_count]
}
puts "routing $routing_violations, antenna $antenna_violations, electrical $electrical_violations"

puts "setup_slack_ns = [format %.3f $setup_slack]"
puts "hold_slack_ns = [format %.3f $hold_slack]"
puts "violations = [expr {$routing_violations + $antenna_violations + $electrical_violations}]"
