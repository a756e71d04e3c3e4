if {[catch {
  # One corner's Liberty and the flow's results folder
  foreach name {HEBDEL_LIBERTY HEBDEL_RESULTS} {
    if {![info exists ::env($name)]} { error "$name is not set" }
  }
  set results $::env(HEBDEL_RESULTS)
  read_liberty $::env(HEBDEL_LIBERTY)
  read_db $results/6_final.odb
  read_sdc $results/6_final.sdc
  read_spef $results/6_final.spef

  # 5% DERATE
  # One command for each side: a single line with both is refused.
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  set_propagated_clock [all_clocks]

  # SLACK
  report_checks -path_delay max -format full_clock_expanded
  report_checks -path_delay min -format full_clock_expanded
  puts [format "setup_slack_ns = %.3f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
  puts [format "hold_slack_ns = %.3f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]

  # AREA
  # Fill cells are left out of the cell area.
  set block [ord::get_db_block]
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
  set dbu [$block getDbUnitsPerMicron]
  puts [format "cell_area_um2 = %.1f" [expr {$area / $dbu / $dbu}]]
  set die [$block getDieArea]
  puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]

  # POWER
  # First with OpenSTA's default activity, then with the VCD of the controller
  # bench on the routed netlist when HEBDEL_VCD names one.
  report_power
  puts [format "power_default_w = %.6e" [lindex [sta::design_power [sta::cmd_scene]] 3]]
  if {[info exists ::env(HEBDEL_VCD)] && $::env(HEBDEL_VCD) ne ""} {
    read_vcd -scope cal_ctrl_tb/dut $::env(HEBDEL_VCD)
    report_activity_annotation
    report_power
    puts [format "power_vcd_w = %.6e" [lindex [sta::design_power [sta::cmd_scene]] 3]]
  }
} message]} {
  puts stderr "sta: $message"
  exit 1
}
