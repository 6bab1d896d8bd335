# worst setup or hold slack of the routed nctl at one corner
read_db $env(RESULTS)/6_final.odb
read_liberty $env(LIB)
read_sdc $env(SDC)
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "slack_$env(CORNER)_ns = [format %.3f [expr {min($setup, $hold)}]]"
