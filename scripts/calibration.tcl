#!/usr/bin/env tclsh
# Usage: tclsh scripts/calibration.tcl RUN.log

source [file join [file dirname [info script]] offset.tcl]

namespace eval calibration {}

proc calibration::offset_mv {start end} {
  offset::drift_mv $start $end
}

# The first trial runs at code 16 with HALF, which is zero trim, and the residual at the
# chosen code with HALF off, which is (code - 15.5) steps, so the two give the step with
# its sign and the code nearest the offset.
proc calibration::nearest_code {before residual code} {
  if {$code < 0 || $code > 31 || $code != int($code)} {
    error "trim code $code is not a 5-bit code"
  }
  set step [expr {($residual - $before) / ($code - 15.5)}]
  if {$step == 0} { error "the chosen code moved the offset by nothing" }
  set nearest [expr {round(15.5 - $before / $step)}]
  expr {max(0, min(31, $nearest))}
}

proc calibration::report {log} {
  set found [values::read_log $log]
  set before [offset_mv [values::one $found first_start] [values::one $found first_end]]
  set residual [offset_mv [values::one $found residual_start] [values::one $found residual_end]]
  set code [values::one $found trim_code]
  set nearest [nearest_code $before $residual $code]
  values::emit offset_signed_before_mv $before
  values::emit offset_before_trim_mv [expr {abs($before)}]
  values::emit residual_signed_mv $residual
  values::emit residual_offset_mv [expr {abs($residual)}]
  values::emit nearest_code $nearest %d
  values::emit code_error [expr {int($code) - $nearest}] %d
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run calibration {
    if {[llength $argv] != 1} { error "usage: calibration.tcl RUN.log" }
    calibration::report [lindex $argv 0]
  }
}
