#!/usr/bin/env tclsh
# Usage: tclsh scripts/calibration.tcl RUN.log

source [file join [file dirname [info script]] offset.tcl]

namespace eval calibration {
  variable columns {trial code t_release t_latch int1_start int1_end sum1_start int2_latch dout}
  variable trials 5
  variable period 390.625e-9
}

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

# TRIALS
# trials.txt holds one row per trial of the search, as the calibration bench writes it,
# in volts and seconds. Each row comes back as a dict in mV.
proc calibration::read_trials {file_name} {
  variable columns
  variable trials
  variable period
  set lines [split [string trim [values::read_text $file_name]] \n]
  set names [regexp -all -inline {\S+} [lindex $lines 0]]
  if {$names ne $columns} { error "$file_name: first line reads '$names', expected '$columns'" }

  set rows {}
  set row_number 1
  foreach line [lrange $lines 1 end] {
    incr row_number
    set fields [values::fields $file_name $line $row_number [llength $columns]]
    set where "$file_name line $row_number"
    foreach name $columns value $fields {
      set $name [values::number $value "$where, $name"]
    }
    if {$trial != [llength $rows] + 1} { error "$where: trial [format %g $trial] out of order" }
    if {$code < 0 || $code > 31 || $code != int($code)} { error "$where: code [format %g $code] is not a 5-bit code" }
    if {$dout != 0 && $dout != 1} { error "$where: DOUT [format %g $dout] is not a bit" }

    # The decision latched one P1 rise before the controller's edge should close 16 integrations
    set integrations [expr {round(($t_latch - $t_release) / $period)}]
    if {$integrations != $::offset::cycles} {
      error "$where: the decision was latched after $integrations cycles, not $::offset::cycles"
    }

    lappend rows [dict create trial [expr {int($trial)}] code [expr {int($code)}] \
        offset_mv [offset::drift_mv $int1_start $int1_end] \
        reset_mv [expr {1000.0 * ($int1_start - $sum1_start)}] \
        int2_mv [expr {1000.0 * $int2_latch}] dout [expr {int($dout)}]]
  }
  if {[llength $rows] != $trials} { error "$file_name: [llength $rows] trials, expected $trials" }
  return $rows
}

# Each trial must follow from the one before it as cal_ctrl runs the search, and the last
# must leave the chosen code, or the DOUT read here is not the one the controller took.
proc calibration::check_search {rows chosen} {
  set expected 16
  set bit 4
  foreach row $rows {
    set code [dict get $row code]
    if {$code != $expected} {
      error "trial [dict get $row trial] tried code $code, where the decisions before it give $expected"
    }
    set kept [expr {[dict get $row dout] ? $code : $code & ~(1 << $bit)}]
    set expected [expr {$bit > 0 ? $kept | (1 << ($bit - 1)) : $kept}]
    incr bit -1
  }
  if {$chosen != $expected} { error "the trials lead to code $expected, but the search chose $chosen" }
}

# GAIN AND RESET WEIGHT
# Integrator 2 at the decision is taken as gain * (offset + weight * reset state), fitted
# by least squares through zero over the rows given, so -weight * reset is the offset the
# trial compared against.
proc calibration::sums {rows} {
  lassign {0.0 0.0 0.0 0.0 0.0} xx xr rr xy ry
  foreach row $rows {
    dict with row {
      set xx [expr {$xx + $offset_mv * $offset_mv}]
      set xr [expr {$xr + $offset_mv * $reset_mv}]
      set rr [expr {$rr + $reset_mv * $reset_mv}]
      set xy [expr {$xy + $offset_mv * $int2_mv}]
      set ry [expr {$ry + $reset_mv * $int2_mv}]
    }
  }
  list $xx $xr $rr $xy $ry
}

# Offsets and reset states in near proportion cannot be told apart. Above 0.99 the
# weight's error is ten times what it would be with unrelated columns, so such a set
# gets no weight of its own.
proc calibration::separable {rows} {
  lassign [sums $rows] xx xr rr
  expr {[llength $rows] >= 3 && $xx > 0 && $rr > 0 && $xr * $xr <= 0.99 * $xx * $rr}
}

proc calibration::fit {rows} {
  if {[llength $rows] < 3} { error "[llength $rows] trials are too few to fit gain and weight" }
  if {![separable $rows]} { error "the offsets and reset states of these trials do not separate" }
  lassign [sums $rows] xx xr rr xy ry
  set determinant [expr {$xx * $rr - $xr * $xr}]
  set gain [expr {($rr * $xy - $xr * $ry) / $determinant}]
  set reset_gain [expr {($xx * $ry - $xr * $xy) / $determinant}]
  if {$gain <= 0} { error "integrator 2 falls with the offset (gain [format %.3g $gain] per mV)" }

  set squares 0.0
  foreach row $rows {
    dict with row {
      set squares [expr {$squares + ($int2_mv - $gain * $offset_mv - $reset_gain * $reset_mv) ** 2}]
    }
  }
  dict create gain $gain weight [expr {$reset_gain / $gain}] \
      rms_mv [expr {sqrt($squares / [llength $rows])}]
}

# The gain alone, with the weight given
proc calibration::gain_at {rows weight} {
  set zz 0.0
  set zy 0.0
  foreach row $rows {
    dict with row {
      set shifted [expr {$offset_mv + $weight * $reset_mv}]
      set zz [expr {$zz + $shifted * $shifted}]
      set zy [expr {$zy + $shifted * $int2_mv}]
    }
  }
  if {$zz == 0} { error "no trial moved off the threshold" }
  set gain [expr {$zy / $zz}]
  if {$gain <= 0} { error "integrator 2 falls with the offset (gain [format %.3g $gain] per mV)" }
  return $gain
}

# Smallest and largest of a list, whatever its order
proc calibration::span {numbers} {
  if {[llength $numbers] == 0} { error "no values to span" }
  set sorted [lsort -real $numbers]
  list [lindex $sorted 0] [lindex $sorted end]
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
