# power of the routed nctl at tt, locked, with the N pins held
read_db $env(RESULTS)/6_final.odb
read_liberty $env(LIB)
read_sdc $env(SDC)
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
report_power

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "power_tt_uw = [format %.2f [expr {$total * 1e6}]]"
