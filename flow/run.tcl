#!/usr/bin/env tclsh

namespace eval controller_flow {
  variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $controller_flow::root scripts values.tcl]

proc controller_flow::fail {message} {
  puts stderr "controller_flow: $message"
  exit 1
}

proc controller_flow::require_file {path what} {
  if {![file isfile $path] || [file size $path] == 0} {
    error "$what is missing or empty: $path"
  }
}

proc controller_flow::read_text {path} {
  if {![file isfile $path]} { error "no file $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc controller_flow::tail_of {path lines} {
  if {[catch {open $path} channel]} { return "" }
  set text [split [string trimright [read $channel]] "\n"]
  close $channel
  return [join [lrange $text end-[expr {$lines - 1}] end] "\n"]
}

# ROUTING VIOLATIONS
# The report is empty when routing is clean, so the route log's count must agree with it.
proc controller_flow::route_violations {drc_report route_json} {
  if {![file isfile $drc_report]} { error "no routing report $drc_report" }
  require_file $route_json "the route log"
  set report_count [regexp -all -line {violation type:} [read_text $drc_report]]
  if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} [read_text $route_json] -> log_count]} {
    error "no detailedroute__route__drc_errors in $route_json"
  }
  if {$log_count != $report_count} {
    error "route log counts $log_count violations, the report $report_count"
  }
  return $log_count
}

# STA LOGS
# Plain decimal numbers only, because Tcl's double check takes NaN, which
# then compares false against everything and would pass as the larger slack.
proc controller_flow::sta_figures {log_text names} {
  set found [dict create]
  foreach name $names {
    set lines [regexp -all -inline -line "^$name = (\\S+)\$" $log_text]
    if {[llength $lines] != 2 || ![values::is_number [lindex $lines 1]]} {
      error "no number for $name"
    }
    dict set found $name [lindex $lines 1]
  }
  return $found
}

proc controller_flow::sta_log {path names} {
  set text [read_text $path]
  if {[catch {sta_figures $text $names} found]} {
    error "$found in $path"
  }
  return $found
}

proc controller_flow::unannotated {log_text} {
  if {![regexp -line {^unannotated\s+(\d+)\s*$} $log_text -> count]} {
    error "no activity annotation report"
  }
  return $count
}

# WORSE OF SETUP AND HOLD
# A tie is reported as the setup slack.
proc controller_flow::worse_slack {setup hold} {
  foreach value [list $setup $hold] {
    if {![values::is_number $value]} { error "slack '$value' is not a number" }
  }
  if {$setup <= $hold} {
    return [list $setup setup]
  }
  return [list $hold hold]
}

proc controller_flow::slack_lines {corner setup hold} {
  lassign [worse_slack $setup $hold] slack which
  join [list "setup_slack_${corner}_ns = $setup" "hold_slack_${corner}_ns = $hold" \
      "slack_${corner}_ns = $slack" "note: slack_${corner}_ns is the $which slack"] \n
}

proc controller_flow::microwatts {watts} {
  format %.4g [expr {$watts * 1e6}]
}

proc controller_flow::main {} {
  global env
  variable root
  set config [file join $root flow config.mk]
  set sta_script [file join $root flow sta.tcl]

  # SETUP
  # Under signoff the run goes in its own folder, elsewhere under build/.
  if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
  } else {
    fail "FLOW_HOME is not set"
  }
  require_file [file join $flow_home Makefile] "the flow's Makefile"
  if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
  } else {
    set work [file join $root build flow]
  }
  file delete -force $work
  file mkdir $work

  # The kit's tracks miss the cell grid (site 0.48 by 3.78 um), so every routing
  # layer gets the cell pitches, and global routing a larger layer adjustment.
  set channel [open [file join $work hebdel_tracks.tcl] w]
  foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $channel "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
  }
  foreach {layer offset pitch} {TopMetal1 1.46 2.28 TopMetal2 2.0 4.0} {
    puts $channel "make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch"
  }
  close $channel
  set channel [open [file join $work hebdel_fastroute.tcl] w]
  puts $channel {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
  puts $channel {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
  close $channel

  # STAGES
  foreach stage {synth floorplan place cts route finish} {
    set log [file join $work make_$stage.log]
    set start [clock milliseconds]
    if {[catch {
      exec make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 $stage \
          >& $log
    } message]} {
      puts stderr [tail_of $log 30]
      fail "stage $stage failed (see $log)"
    }
    puts [format "stage %-9s %6.1f s" $stage [expr {([clock milliseconds] - $start) / 1000.0}]]
  }

  set results [file join $work results ihp-sg13g2 cal_ctrl base]
  set reports [file join $work reports ihp-sg13g2 cal_ctrl base]
  set logs [file join $work logs ihp-sg13g2 cal_ctrl base]
  foreach name {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
    require_file [file join $results $name] "the flow's $name"
  }

  set route_count [route_violations [file join $reports 5_route_drc.rpt] \
      [file join $logs 5_2_route.json]]

  # ROUTED NETLIST IN THE CONTROLLER BENCH
  # Icarus runs the bench on 6_final.v with the kit's cell models, without their
  # timing, and its VCD gives the power figure its activity.
  set params [file join $root tests cases model_params_tt.txt]
  set cell_models [file join $flow_home platforms ihp-sg13g2 verilog sg13g2_stdcell.v]
  set vcd [file join $work cal_ctrl.vcd]
  set gate_vvp [file join $work cal_ctrl_gate.vvp]
  set sources [list [file join $results 6_final.v] $cell_models]
  foreach name {model/int_step.sv model/modulator.sv tests/cal_ctrl_tb.sv} {
    lappend sources [file join $root $name]
  }
  foreach path [concat $sources [list $params]] { require_file $path "a bench source" }
  if {[catch {
    exec iverilog -g2012 -s cal_ctrl_tb -o $gate_vvp {*}$sources >& [file join $work gate_compile.log]
  } message]} {
    puts stderr [tail_of [file join $work gate_compile.log] 20]
    fail "the routed netlist does not compile with the controller bench"
  }
  if {[catch {exec vvp -n $gate_vvp +params=$params +vcd=$vcd} text]} {
    puts stderr $text
    fail "the controller bench on the routed netlist crashed"
  }
  set channel [open [file join $work gate_bench.log] w]
  puts $channel $text
  close $channel
  foreach name {failures unknown_outputs} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> gate($name)]} {
      fail "no '$name' line from the controller bench on the routed netlist"
    }
  }
  if {$gate(failures) != 0 || $gate(unknown_outputs) != 0} {
    fail "the routed netlist fails the controller bench: $gate(failures) failed checks, $gate(unknown_outputs) unknown outputs"
  }
  require_file $vcd "the VCD of the routed netlist"

  # TIMING, AREA AND POWER
  # One OpenROAD session for each corner, so no corner's latency leaks into another.
  if {[info exists env(OPENROAD_EXE)] && $env(OPENROAD_EXE) ne ""} {
    set openroad $env(OPENROAD_EXE)
  } else {
    set openroad openroad
  }
  set libraries [file join $flow_home platforms ihp-sg13g2 lib]
  foreach {corner liberty} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
    typ  sg13g2_stdcell_typ_1p20V_25C.lib
  } {
    set log [file join $work sta_$corner.log]
    set env(HEBDEL_LIBERTY) [file join $libraries $liberty]
    set env(HEBDEL_RESULTS) $results
    set env(HEBDEL_VCD) [expr {$corner eq "typ" ? $vcd : ""}]
    if {[catch {
      exec $openroad -no_init -no_splash -exit $sta_script >& $log
    } message]} {
      puts stderr [tail_of $log 30]
      fail "timing at $corner failed (see $log)"
    }
    set names {setup_slack_ns hold_slack_ns cell_area_um2 die_area_um2 power_default_w}
    if {$corner eq "typ"} {
      lappend names power_vcd_w
      if {[catch {unannotated [read_text $log]} figure(typ,unannotated)]} {
        fail "$figure(typ,unannotated) in $log"
      }
    }
    dict for {name value} [sta_log $log $names] {
      set figure($corner,$name) $value
    }
  }

  # FIGURES
  puts "route_violations = $route_count"
  foreach corner {slow fast} {
    puts [slack_lines $corner $figure($corner,setup_slack_ns) $figure($corner,hold_slack_ns)]
  }
  puts "area_um2 = $figure(typ,cell_area_um2)"
  puts "die_area_um2 = $figure(typ,die_area_um2)"

  # POWER
  # The VCD covers the controller bench, which spends most of its time in offset
  # searches, the busiest state. OpenSTA's default activity (0.1 toggles per
  # cycle on inputs) is printed beside it.
  if {$figure(typ,unannotated) != 0} {
    fail "$figure(typ,unannotated) pins lack activity from the VCD"
  }
  puts "power_uw = [microwatts $figure(typ,power_vcd_w)]"
  puts "note: power_uw is report_power at typ (1.20 V, 25 C) with the activity of the controller bench (VCD) on the routed netlist"
  puts "power_default_activity_uw = [microwatts $figure(typ,power_default_w)]"
  puts "note: power_default_activity_uw uses OpenSTA's default activity, no VCD"
  puts "gate_level_failures = $gate(failures)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {controller_flow::main} message]} {
    controller_flow::fail $message
  }
}
