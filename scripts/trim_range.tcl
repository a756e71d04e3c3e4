#!/usr/bin/env tclsh

source [file join [file dirname [info script]] offset.tcl]

namespace eval trim_range {}

# The deck prints trim_code, v_a and v_b once for each of the codes 0 and 31
proc trim_range::main {arguments} {
  if {[llength $arguments] != 1} { error "usage: trim_range.tcl LOG" }
  set found [values::read_log [lindex $arguments 0]]
  set codes [values::all $found trim_code 2]
  set starts [values::all $found v_a 2]
  set ends [values::all $found v_b 2]
  set offsets [dict create]
  foreach code $codes v_a $starts v_b $ends {
    if {$code != 0.0 && $code != 31.0} { error "trim code [format %g $code] is neither 0 nor 31" }
    dict set offsets [expr {int($code)}] [offset::drift_mv $v_a $v_b]
  }
  if {[dict size $offsets] != 2} { error "the two runs are not at codes 0 and 31" }
  set low [dict get $offsets 0]
  set high [dict get $offsets 31]
  format "offset_code0_mv = %.4f\noffset_code31_mv = %.4f\nrange_mv = %.4f" \
      $low $high [offset::range_mv $low $high]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run trim_range { puts [trim_range::main $argv] }
}
