source [file join [file dirname [info script]] common.tcl]
set flow_script [file normalize [file join $here .. flow run.tcl]]
source $flow_script

proc case {name} { file join $::cases $name }

proc failure {body} {
  list [catch {uplevel 1 $body} message] $message
}

set slow_text [values::read_text [case flow_sta_slow.log]]
set names {setup_slack_ns hold_slack_ns cell_area_um2 die_area_um2 power_default_w}

# ROUTING VIOLATIONS
test route-1 {a clean route: empty report, count 0 in the route log} -body {
  controller_flow::route_violations [case flow_route_drc_clean.rpt] [case flow_route_clean.json]
} -result 0

test route-2 {three violations in the report and in the route log} -body {
  controller_flow::route_violations [case flow_route_drc_three.rpt] [case flow_route_three.json]
} -result 3

# STA FIGURES
test sta-1 {figures of the slow corner as printed} -body {
  controller_flow::sta_log [case flow_sta_slow.log] $names
} -result {setup_slack_ns 18.838 hold_slack_ns 0.344 cell_area_um2 3186.1 die_area_um2 12147.3 power_default_w 6.057887e-06}

test sta-2 {typical corner: annotation and both powers in uW} -body {
  set text [values::read_text [case flow_sta_typ.log]]
  set found [controller_flow::sta_figures $text [concat $names power_vcd_w]]
  list [controller_flow::unannotated $text] \
      [controller_flow::microwatts [dict get $found power_vcd_w]] \
      [controller_flow::microwatts [dict get $found power_default_w]]
} -result {0 6.387 7.433}

test sta-3 {pins left without activity are counted} -body {
  controller_flow::unannotated "vcd           700\nunannotated    31\n"
} -result 31

# WORSE OF SETUP AND HOLD
test pick-1 {hold smaller, from the slow log} -body {
  set found [controller_flow::sta_log [case flow_sta_slow.log] $names]
  controller_flow::slack_lines slow [dict get $found setup_slack_ns] [dict get $found hold_slack_ns]
} -result "setup_slack_slow_ns = 18.838\nhold_slack_slow_ns = 0.344\nslack_slow_ns = 0.344\nnote: slack_slow_ns is the hold slack"

test pick-2 {setup smaller and negative} -body {
  set found [controller_flow::sta_log [case flow_sta_setup_worse.log] $names]
  controller_flow::slack_lines fast [dict get $found setup_slack_ns] [dict get $found hold_slack_ns]
} -result "setup_slack_fast_ns = -0.212\nhold_slack_fast_ns = 0.114\nslack_fast_ns = -0.212\nnote: slack_fast_ns is the setup slack"

test pick-3 {the signed value is compared, not its size} -body {
  list [controller_flow::worse_slack 0.3 -0.5] [controller_flow::worse_slack -0.5 0.3] \
      [controller_flow::worse_slack 0.30 0.25] [controller_flow::worse_slack 0.25 0.30]
} -result {{-0.5 hold} {-0.5 setup} {0.25 hold} {0.25 setup}}

test pick-4 {a tie goes to setup} -body {
  controller_flow::worse_slack 0.114 0.114
} -result {0.114 setup}

# REFUSED ROUTE REPORTS
test refuse-route-1 {no drc_errors total in the route log, only the iterations} -body {
  failure { controller_flow::route_violations [case flow_route_drc_clean.rpt] [case flow_route_no_total.json] }
} -result [list 1 "no detailedroute__route__drc_errors in [case flow_route_no_total.json]"]

test refuse-route-2 {the route log and the report disagree, either way} -body {
  list [failure { controller_flow::route_violations [case flow_route_drc_clean.rpt] [case flow_route_three.json] }] \
      [failure { controller_flow::route_violations [case flow_route_drc_three.rpt] [case flow_route_clean.json] }]
} -result {{1 {route log counts 3 violations, the report 0}} {1 {route log counts 0 violations, the report 3}}}

test refuse-route-3 {missing report, missing or empty route log} -body {
  list [lindex [failure { controller_flow::route_violations [case flow_no_such.rpt] [case flow_route_clean.json] }] 0] \
      [lindex [failure { controller_flow::route_violations [case flow_route_drc_clean.rpt] [case flow_no_such.json] }] 0] \
      [lindex [failure { controller_flow::route_violations [case flow_route_drc_clean.rpt] [case flow_route_drc_clean.rpt] }] 0]
} -result {1 1 1}

# REFUSED STA LOGS
test refuse-sta-1 {a slack that is not a number} -body {
  failure { controller_flow::sta_log [case flow_sta_garbled.log] $names }
} -result [list 1 "no number for setup_slack_ns in [case flow_sta_garbled.log]"]

test refuse-sta-2 {a missing log} -body {
  failure { controller_flow::sta_log [case flow_no_such.log] $names }
} -result [list 1 "no file [case flow_no_such.log]"]

test refuse-sta-3 {a figure missing, printed twice, NaN or infinite} -body {
  set missing [regsub -line {^hold_slack_ns = .*$} $slow_text ""]
  set twice "$slow_text\nhold_slack_ns = 0.512\n"
  set nan [string map {"hold_slack_ns = 0.344" "hold_slack_ns = nan"} $slow_text]
  set infinite [string map {"setup_slack_ns = 18.838" "setup_slack_ns = -inf"} $slow_text]
  lmap text [list $missing $twice $nan $infinite] {
    lindex [failure { controller_flow::sta_figures $text $names }] 1
  }
} -result {{no number for hold_slack_ns} {no number for hold_slack_ns} {no number for hold_slack_ns} {no number for setup_slack_ns}}

test refuse-sta-4 {no annotation report, or a garbled count} -body {
  list [failure { controller_flow::unannotated $slow_text }] \
      [lindex [failure { controller_flow::unannotated "unannotated     many\n" }] 0]
} -result {{1 {no activity annotation report}} 1}

test refuse-pick {a slack that is not a number is not picked} -body {
  list [lindex [failure { controller_flow::worse_slack abc 0.344 }] 0] \
      [lindex [failure { controller_flow::worse_slack 18.838 NaN }] 0]
} -result {1 1}

# SCRIPT
# An empty FLOW_HOME stops the script before it clears any folder.
test script-1 {sourcing runs no flow, and the script alone stops without FLOW_HOME} -body {
  set status 0
  if {[catch {exec env FLOW_HOME= [info nameofexecutable] $flow_script 2>@1} out options]} {
    set status [lindex [dict get $options -errorcode] 2]
    regsub {\n?child process exited abnormally$} $out "" out
  }
  list [info exists controller_flow::root] $status [string trim $out]
} -result {1 1 {controller_flow: FLOW_HOME is not set}}

finish
