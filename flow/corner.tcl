# ============================================================================
# corner.tcl    Slack and electrical checks at one corner
# ============================================================================

set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics after the SDC, because a load set later is timed
# without them until the SPEF is read again.
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# The violator report comes first because the fanout count crashes
# OpenROAD when it runs before any fanout check.
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]

puts "corner $corner setup_ns [format %.4f $setup]"
puts "corner $corner hold_ns [format %.4f $hold]"
puts "corner $corner max_slew [sta::max_slew_violation_count]"
puts "corner $corner max_cap [sta::max_capacitance_violation_count]"
puts "corner $corner max_fanout [sta::max_fanout_violation_count]"

# Antennas depend on the layout alone, so one corner counts them.
if {$corner eq "slow"} {
  puts "antenna [check_antennas]"
}
