# ------------------------------------------------------------------------------
# report.tcl   Slack of the routed sequencer at both corners
# ------------------------------------------------------------------------------

set results $::env(TK_RESULTS)
set log     $::env(TK_TIMING_LOG)

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(TK_SLOW_LIB)
read_liberty -corner fast $::env(TK_FAST_LIB)

# The SDC measures the clock arrival for its port budgets, so the parasitics
# are read before it, and again after it because set_load is timed wrongly
# until the SPEF is read once more.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(TK_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

set out [open $log w]
close $out
foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 >> $log
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $log
check_setup -verbose >> $log

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
  puts "figure setup_$corner = [format %.4f [worst_slack -corner $corner -max]]"
  puts "figure hold_$corner = [format %.4f [worst_slack -corner $corner -min]]"
}
puts "figure max_slew = [sta::max_slew_violation_count]"
puts "figure max_capacitance = [sta::max_capacitance_violation_count]"
puts "figure max_fanout = [sta::max_fanout_violation_count]"
