#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]

namespace eval offset {
  variable cycles 16
  variable a1 0.25
}

# Integrator 1 drifts by a1 times the input-referred offset each cycle with the
# input shorted, so the drift over the cycles gives the offset in mV.
proc offset::drift_mv {v_a v_b} {
  variable cycles
  variable a1
  expr {1000.0 * ($v_b - $v_a) / ($cycles * $a1)}
}

# The trim reaches the smaller of its two directions
proc offset::range_mv {first second} {
  expr {min(abs($first), abs($second))}
}

# COMMAND LINE
# offset.tcl LOG V_A V_B SIGNED MAGNITUDE prints the signed offset and its size
# under the two names given, from the two drift readings printed in the log.
proc offset::main {arguments} {
  if {[llength $arguments] != 5} {
    error "usage: offset.tcl LOG V_A V_B SIGNED_NAME MAGNITUDE_NAME"
  }
  lassign $arguments file_name name_a name_b signed magnitude
  set found [values::read_log $file_name]
  set offset [drift_mv [values::one $found $name_a] [values::one $found $name_b]]
  format "%s = %.4f\n%s = %.4f" $signed $offset $magnitude [expr {abs($offset)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run offset { puts [offset::main $argv] }
}
