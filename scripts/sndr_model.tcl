#!/usr/bin/env tclsh

source [file join [file dirname [info script]] model_params.tcl]

namespace eval sndr_model {
  variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The seed of the noise samples is the run's own, 1 at a corner without samples
proc sndr_model::seed {} {
  if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} { return 1 }
  set seed $::env(SIGNOFF_SEED)
  if {![string is integer -strict $seed]} { error "SIGNOFF_SEED is '$seed', not an integer" }
  return $seed
}

proc sndr_model::main {} {
  variable root
  model_params::environment
  set folder $::env(SIGNOFF_DIR)
  set params [file join $folder model_params.txt]
  set figures [model_params::make $params]

  # LOOP MODEL
  set out [file join $folder model]
  exec [info nameofexecutable] [file join $root scripts model_run.tcl] -params $params \
      -cycles 65536 -level -6 -seed [seed] -out $out 2>@ stderr
  set spectrum [exec [info nameofexecutable] [file join $root scripts sndr.tcl] \
                    [file join $out bits.txt] -osr 128 -write [file join $folder spectrum.txt] 2>@ stderr]
  if {![regexp -line {^sndr_db = \S+$} $spectrum]} { error "sndr.tcl printed no sndr_db" }

  puts $spectrum
  dict for {name value} $figures { values::emit $name $value }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run sndr_model { sndr_model::main }
}
