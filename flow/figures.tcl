# worst slacks at one corner each, routing checks, area and cell count, for bench/flow.py
set figures [open $::env(REPORTS_DIR)/pll_ctrl_figures.rpt w]

puts $figures "setup_slack_ns slow [format %.4f [worst_slack -max -corner slow]]"
puts $figures "hold_slack_ns fast [format %.4f [worst_slack -min -corner fast]]"
puts $figures "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/pll_ctrl_antennas.log]"

set block [ord::get_db_block]
set area 0.0
set count 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] in {CORE CORE_TIEHIGH CORE_TIELOW CORE_ANTENNACELL} } {
    set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
    incr count
  }
}
set die [$block getDieArea]
puts $figures "cell_area_um2 [format %.1f $area]"
puts $figures "cell_count $count"
puts $figures "die_um [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
close $figures

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3 >> $::env(REPORTS_DIR)/pll_ctrl_paths.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3 >> $::env(REPORTS_DIR)/pll_ctrl_paths.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators >> $::env(REPORTS_DIR)/pll_ctrl_paths.rpt
