proc stop {message} {
  puts "figures: $message"
  exit 1
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set logs $::env(LOG_DIR)

read_db $results/6_final.odb
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
set ::clock_tree_built 1
source $::env(RANGE_CTL_SDC)

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

if {![check_setup -verbose]} { stop "check_setup is not clean" }

# routing drc, the router's last report against its own count
set handle [open $reports/5_route_drc.rpt]
set drc [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set handle [open $logs/5_2_route.json]
set metrics [read $handle]
close $handle
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> counted]} {
  stop "the router's drc count is missing"
}
if {$counted != $drc} { stop "the drc report lists $drc violations, the router counted $counted" }

set antenna [check_antennas]
if {![string is integer -strict $antenna]} { stop "check_antennas returned '$antenna'" }

foreach corner {slow fast} {
  puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
    [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

puts "violations = [expr {$drc + $antenna}]"
puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]
