# the netlist that the whole-circuit benches simulate, on an ideal clock
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_verilog $::env(SIMULATED_NETLIST)
link_design shaper_logic
source $::env(SHAPER_SDC)

set report [open $::env(SIMULATED_REPORT) w]
foreach corner {slow fast} {
  foreach check {max min} {
    puts $report "$corner $check [sta::format_time [sta::worst_slack_scene $corner $check] 4]"
  }
}
close $report
exit
