#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]

namespace eval power {
  variable sources {supply refs vcm bias}
}

# Average power from each host source, in W as the deck prints it
proc power::total_mw {averages} {
  set sum 0.0
  foreach value $averages { set sum [expr {$sum + $value}] }
  expr {1000.0 * $sum}
}

proc power::main {arguments} {
  variable sources
  if {[llength $arguments] != 1} { error "usage: power.tcl LOG" }
  set found [values::read_log [lindex $arguments 0]]
  set averages [lmap name $sources { values::one $found ${name}_avg }]
  set lines {}
  foreach name $sources value $averages {
    lappend lines [format "%s_mw = %.6g" $name [expr {1000.0 * $value}]]
  }
  lappend lines [format "total_mw = %.5f" [total_mw $averages]]
  join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run power { puts [power::main $argv] }
}
