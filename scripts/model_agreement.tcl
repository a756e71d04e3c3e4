#!/usr/bin/env tclsh

source [file join [file dirname [info script]] model_params.tcl]

namespace eval model_agreement {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable tcyc 390.625e-9
  variable skip 5        ;# cycles after the release left out of the comparison
  variable compared 100
}

# RELEASE
# The controller lowers INT_RST just after a rising CLK edge, the one of the
# first cycle in which integrator 1 runs from zero. Rising edges are at
# tcyc/2 + k tcyc. Returns that cycle's number k.
proc model_agreement::release_cycle {wave threshold file_name} {
  variable tcyc
  set times [model_params::vector $wave time $file_name]
  set resets [model_params::vector $wave rst $file_name]
  set high 0
  foreach t $times r $resets {
    if {$r > $threshold} {
      set high 1
    } elseif {$high} {
      set cycle [expr {int(floor(($t - $tcyc / 2.0) / $tcyc))}]
      set lag [expr {$t - ($tcyc / 2.0 + $cycle * $tcyc)}]
      if {$cycle < 0 || $lag > $tcyc / 4.0} {
        error "$file_name: the reset falls at [format %.4g $t] s, not just after a rising clock edge"
      }
      return $cycle
    }
  }
  error "$file_name: the integrators never leave reset"
}

# PER-CYCLE RECORD
# Cycle k of the comparison is cycle first + k of the transistors. Phase 1
# ends where CLK starts to fall, tcyc/2 after the rising edge, and phase 2
# where CLK starts to rise again; the delayed phases open a few ns later.
# DOUT is read 20 ns before phase 1 ends. Rows: vin dout int1_phase2 int1_phase1.
proc model_agreement::cycle_rows {wave first threshold file_name} {
  variable tcyc
  set times [model_params::vector $wave time $file_name]
  set columns {}
  foreach name {vin dout int1} { lappend columns [model_params::vector $wave $name $file_name] }
  lassign $columns vin dout int1
  set rows {}
  set cycle $first
  while {$tcyc / 2.0 + ($cycle + 1) * $tcyc <= [lindex $times end]} {
    set rise [expr {$tcyc / 2.0 + $cycle * $tcyc}]
    set phase1_end [expr {$rise + $tcyc / 2.0}]
    set phase2_end [expr {$rise + $tcyc}]
    set bit [expr {[model_params::value_at $times $dout [expr {$phase1_end - 20e-9}]] > $threshold}]
    lappend rows [list [model_params::value_at $times $vin $phase1_end] $bit \
                      [model_params::value_at $times $int1 $phase2_end] \
                      [model_params::value_at $times $int1 $phase1_end]]
    incr cycle
  }
  return $rows
}

# Model states, one line a cycle: cycle int1_after_phase2 int1_after_phase1
proc model_agreement::read_model {file_name count} {
  set rows {}
  set row_number 0
  foreach line [split [string trim [values::read_text $file_name]] \n] {
    lassign [values::fields $file_name $line [incr row_number] 3] cycle phase2 phase1
    if {$cycle ne [expr {$row_number - 1}]} { error "$file_name line $row_number: cycle $cycle out of order" }
    lappend rows [list [values::number $phase2 "$file_name line $row_number"] \
                      [values::number $phase1 "$file_name line $row_number"]]
  }
  if {[llength $rows] != $count} { error "$file_name holds [llength $rows] cycles, expected $count" }
  return $rows
}

proc model_agreement::rms {differences} {
  if {[llength $differences] == 0} { error "no cycles to compare" }
  set sum 0.0
  foreach d $differences { set sum [expr {$sum + $d * $d}] }
  expr {sqrt($sum / [llength $differences])}
}

# rms differences of both phase ends over cycles first to first + count - 1,
# with the model shifted by shift cycles
proc model_agreement::errors {transistor model first count {shift 0}} {
  set last [expr {$first + $count - 1}]
  if {$last >= [llength $transistor] || $last + $shift >= [llength $model] || $first + $shift < 0} {
    error "[llength $transistor] cycles cannot hold cycles $first to $last"
  }
  set phase2 {}
  set phase1 {}
  for {set k $first} {$k <= $last} {incr k} {
    set t [lindex $transistor $k]
    set m [lindex $model [expr {$k + $shift}]]
    lappend phase2 [expr {[lindex $t 2] - [lindex $m 0]}]
    lappend phase1 [expr {[lindex $t 3] - [lindex $m 1]}]
  }
  list [rms $phase2] [rms $phase1]
}

proc model_agreement::write_lines {file_name lines} {
  set channel [open $file_name w]
  puts $channel [join $lines \n]
  close $channel
}

proc model_agreement::main {} {
  variable root
  variable skip
  variable compared
  model_params::environment
  set folder $::env(SIGNOFF_DIR)
  set vdd [values::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
  set threshold [expr {$vdd / 2.0}]

  # TRANSISTORS
  set transistor_folder [file join $folder transistor]
  file mkdir $transistor_folder
  set deck [model_params::write_deck [file join $root benches model_agreement.sp] \
                [file join $transistor_folder model_agreement.sp]]
  model_params::simulate $deck
  set file_name [file join $transistor_folder transistor.txt]
  set wave [model_params::read_wave $file_name time]
  set release [release_cycle $wave $threshold $file_name]
  set transistor [cycle_rows $wave $release $threshold $file_name]
  set count [llength $transistor]
  if {$count < $skip + $compared + 1} { error "only $count cycles follow the release" }

  # MODEL
  # The model starts from zero in its cycle 0, which is the transistors' first
  # cycle after the release, and takes their input and bit from there on. Its
  # noise is off, as the transient has none, and ota1_vos is the offset of the
  # analog core at the stored code from its own block simulation.
  set params [file join $folder model_params.txt]
  set figures [model_params::make $params 1 1]
  set drive [file join $folder drive.txt]
  write_lines $drive [lmap row $transistor { format "%.9e %d" [lindex $row 0] [lindex $row 1] }]
  set out [file join $folder model]
  exec [info nameofexecutable] [file join $root scripts model_run.tcl] -params $params \
      -cycles $count -drive $drive -out $out 2>@ stderr
  set model [read_model [file join $out int1.txt] $count]

  # COMPARISON
  set lines [list "# cycle vin dout transistor_phase2 model_phase2 transistor_phase1 model_phase1 (V)"]
  foreach t $transistor m $model {
    lappend lines [format "%d %.6e %d %.6e %.6e %.6e %.6e" [expr {[llength $lines] - 1}] \
                       {*}[lrange $t 0 1] [lindex $t 2] [lindex $m 0] [lindex $t 3] [lindex $m 1]]
  }
  write_lines [file join $folder comparison.txt] $lines
  lassign [errors $transistor $model $skip $compared] phase2 phase1
  lassign [errors $transistor $model $skip $compared 1] late2 late1

  values::emit int1_rms_error_mv [expr {max($phase2, $phase1) * 1e3}]
  values::emit int1_rms_error_phase2_mv [expr {$phase2 * 1e3}]
  values::emit int1_rms_error_phase1_mv [expr {$phase1 * 1e3}]
  values::emit int1_rms_error_one_cycle_late_mv [expr {max($late2, $late1) * 1e3}]
  values::emit release_cycle $release
  values::emit compared_first_cycle $skip
  values::emit compared_cycles $compared
  dict for {name value} $figures { values::emit $name $value }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run model_agreement { model_agreement::main }
}
