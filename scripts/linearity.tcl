#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]

namespace eval linearity {}

# The gain of a step is its change over its ideal size, each step less the
# change of the zero-size step (charge injection and drift). Full against small,
# signed: a full step that falls short reads negative.
proc linearity::step_linearity_pct {full small zero} {
  lassign $full full_start full_end full_ideal
  lassign $small small_start small_end small_ideal
  lassign $zero zero_start zero_end
  if {$full_ideal == 0.0 || $small_ideal == 0.0} { error "an ideal step is zero" }
  set zero_step [expr {$zero_end - $zero_start}]
  set full_gain [expr {($full_end - $full_start - $zero_step) / $full_ideal}]
  set small_gain [expr {($small_end - $small_start - $zero_step) / $small_ideal}]
  if {$small_gain == 0.0} { error "the small step did not move the output" }
  expr {100.0 * ($full_gain / $small_gain - 1.0)}
}

proc linearity::main {arguments} {
  if {[llength $arguments] != 1} { error "usage: linearity.tcl LOG" }
  set found [values::read_log [lindex $arguments 0]]
  foreach run {full small zero} {
    set $run [lmap part {start end ideal} {
      if {$run eq "zero" && $part eq "ideal"} continue
      values::one $found ${run}_$part
    }]
  }
  format "step_linearity_pct = %.4f" [step_linearity_pct $full $small $zero]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run linearity { puts [linearity::main $argv] }
}
