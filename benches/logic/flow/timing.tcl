# Worst setup and hold slack of the routed FSM at the flow's slow and fast corners
read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIBS) { read_liberty -corner fast $lib }
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast} { read_spef -corner $corner $::env(RESULTS)/6_final.spef }

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -corner $corner -path_delay min_max -digits 3
}
exit
