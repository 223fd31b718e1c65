set results $::env(FLOW_RESULTS)

# ROUTED DESIGN AT BOTH CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
# One extraction serves both corners, as the platform has one set of RCX rules.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST SLACK FOR EACH CORNER
# The lines starting with "slack" are the ones scripts/flow_report.py reads.
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded
  report_checks -scenes $corner -path_delay min -format full_clock_expanded
  puts "slack $corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts "slack $corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
