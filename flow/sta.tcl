# Routed logic timing

# load both corners and the flow's parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(LOGIC_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
read_spef $::env(LOGIC_RESULTS)/6_final.spef

# the worst path of each check at each corner, for the reader
report_checks -path_delay max -scenes slow -format full_clock > $::env(LOGIC_REPORT).paths
report_checks -path_delay max -scenes fast -format full_clock >> $::env(LOGIC_REPORT).paths
report_checks -path_delay min -scenes slow -format full_clock >> $::env(LOGIC_REPORT).paths
report_checks -path_delay min -scenes fast -format full_clock >> $::env(LOGIC_REPORT).paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(LOGIC_REPORT).paths

# the figures, one a line: CHECK CORNER SLACK_NS
set out [open $::env(LOGIC_REPORT) w]
foreach corner {slow fast} {
  puts $out [format "setup %s %.4f" $corner [worst_slack -max -corner $corner]]
  puts $out [format "hold %s %.4f" $corner [worst_slack -min -corner $corner]]
}
close $out
