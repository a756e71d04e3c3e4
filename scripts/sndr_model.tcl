#!/usr/bin/env tclsh

source [file join [file dirname [info script]] model_params.tcl]

namespace eval sndr_model {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable osr 128
}

# The seed of the noise samples is the run's own, 1 at a corner without samples
proc sndr_model::seed {} {
  if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} { return 1 }
  set seed $::env(SIGNOFF_SEED)
  if {![string is integer -strict $seed]} { error "SIGNOFF_SEED is '$seed', not an integer" }
  return $seed
}

# A -6 dBFS tone through the model on one parameter file, then its spectrum.
# Returns what sndr.tcl printed, which must hold sndr_db.
proc sndr_model::tone_sndr {params out {spectrum_file {}}} {
  variable root
  variable osr
  exec [info nameofexecutable] [file join $root scripts model_run.tcl] -params $params \
      -cycles 65536 -level -6 -seed [seed] -out $out 2>@ stderr
  set arguments [list [file join $out bits.txt] -osr $osr]
  if {$spectrum_file ne ""} { lappend arguments -write $spectrum_file }
  set text [exec [info nameofexecutable] [file join $root scripts sndr.tcl] {*}$arguments 2>@ stderr]
  if {![regexp -line {^sndr_db = \S+$} $text]} { error "sndr.tcl printed no sndr_db" }
  return $text
}

proc sndr_model::main {} {
  variable osr
  model_params::environment
  set folder $::env(SIGNOFF_DIR)
  set params [file join $folder model_params.txt]
  set figures [model_params::make $params]

  # LOOP MODEL
  puts [tone_sndr $params [file join $folder model] [file join $folder spectrum.txt]]

  # FLICKER ESTIMATE
  # The row counts thermal noise. ota1's flicker in the band is added here as
  # white noise of the same in-band power, OSR times its variance per sample,
  # for a second figure that gates nothing.
  set flicker [expr {[dict get $figures noise1_flicker_estimate_uv] * 1e-6}]
  set thermal [expr {[dict get $figures noise1_estimate_uv] * 1e-6}]
  set total [expr {sqrt($thermal ** 2 + $osr * $flicker ** 2)}]
  set flicker_params [file join $folder model_params_flicker.txt]
  set text [values::read_text $params]
  if {[regsub -line {^noise1_rms = \S+$} $text [format "noise1_rms = %.6g" $total] text] != 1} {
    error "$params holds no single noise1_rms line"
  }
  set channel [open $flicker_params w]
  puts -nonewline $channel $text
  close $channel
  set with_flicker [tone_sndr $flicker_params [file join $folder model_flicker]]
  regexp -line {^sndr_db = (\S+)$} $with_flicker -> value
  values::emit sndr_flicker_estimate_db $value

  dict for {name value} $figures { values::emit $name $value }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run sndr_model { sndr_model::main }
}
