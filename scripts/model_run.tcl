#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]

namespace eval model_run {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable tone_hz 2300.0
}

proc model_run::gcd {a b} {
  while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
  return $a
}

# TONE BIN
# The odd bin nearest the tone frequency, moved up by two until it shares no
# factor with the record length, so every sample of the period is visited.
proc model_run::default_bin {cycles fs} {
  variable tone_hz
  set bin [expr {2 * int(floor($tone_hz * $cycles / $fs / 2.0)) + 1}]
  while {[gcd $bin $cycles] != 1} { incr bin 2 }
  if {2 * $bin >= $cycles} { error "no tone bin below Nyquist for $cycles cycles" }
  return $bin
}

proc model_run::parameter {file_name name} {
  foreach line [split [values::read_text $file_name] \n] {
    if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
      return [values::number $value "$file_name $name"]
    }
  }
  error "$file_name has no $name"
}

proc model_run::count_lines {file_name} {
  if {![file exists $file_name]} { error "the model wrote no $file_name" }
  set channel [open $file_name r]
  set text [read $channel]
  close $channel
  return [llength [split [string trimright $text \n] \n]]
}

proc model_run::main {arguments} {
  variable root
  set options [dict create -level -6 -seed 1]
  if {[llength $arguments] % 2 != 0} { error "options come in pairs: $arguments" }
  foreach {name value} $arguments {
    if {$name ni {-params -cycles -out -level -bin -seed -drive -dc}} { error "unknown option $name" }
    dict set options $name $value
  }
  foreach name {-params -cycles -out} {
    if {![dict exists $options $name]} { error "option $name is missing" }
  }

  set params [file normalize [dict get $options -params]]
  if {![file exists $params]} { error "no parameter file $params" }
  set cycles [dict get $options -cycles]
  if {![string is integer -strict $cycles] || $cycles < 16} { error "-cycles must be an integer of at least 16" }
  set seed [dict get $options -seed]
  if {![string is integer -strict $seed]} { error "-seed must be an integer" }
  set out [file normalize [dict get $options -out]]
  file mkdir $out
  file delete -force [file join $out bits.txt] [file join $out int1.txt] [file join $out int2.txt]

  set plusargs [list +params=$params +cycles=$cycles +out=$out +seed=$seed]
  if {[dict exists $options -drive]} {
    set drive [file normalize [dict get $options -drive]]
    if {![file exists $drive]} { error "no drive file $drive" }
    lappend plusargs +drive=$drive
    set mode drive
  } elseif {[dict get $options -level] eq "off"} {
    set mode dc
  } else {
    set level [values::number [dict get $options -level] "-level"]
    if {$level > 0} { error "-level must be at most 0 dBFS" }
    if {[dict exists $options -bin]} {
      set bin [dict get $options -bin]
      if {![string is integer -strict $bin] || $bin < 1 || 2 * $bin >= $cycles} {
        error "-bin must be an integer between 1 and [expr {$cycles / 2 - 1}]"
      }
    } else {
      set bin [default_bin $cycles [parameter $params fs]]
    }
    lappend plusargs +level=$level +bin=$bin
    set mode tone
  }
  if {[dict exists $options -dc]} {
    if {$mode eq "drive"} { error "-dc does not apply to a drive file" }
    lappend plusargs +dc=[values::number [dict get $options -dc] "-dc"]
  }

  # COMPILE AND RUN
  set sources [lsort [glob [file join $root model *.sv]]]
  set vvp [file join $out modulator.vvp]
  exec iverilog -g2012 -s modulator_tb -o $vvp {*}$sources 2>@ stderr
  set log [exec vvp -n $vvp {*}$plusargs 2>@ stderr]
  if {[regexp -line {^.*(FATAL|ERROR|error).*$} $log line]} { error "model run failed: $line" }

  foreach name {bits.txt int1.txt int2.txt} {
    set count [count_lines [file join $out $name]]
    if {$count != $cycles} { error "$name holds $count lines, expected $cycles" }
  }

  set lines [list "mode = $mode" "cycles = $cycles"]
  if {$mode eq "tone"} { lappend lines "level_dbfs = $level" "tone_bin = $bin" }
  lappend lines "bits = [file join $out bits.txt]"
  return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {model_run::main $argv} result]} {
    puts stderr "model_run: $result"
    exit 1
  }
  puts $result
}
