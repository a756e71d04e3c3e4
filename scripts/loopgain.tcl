#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]

namespace eval loopgain {
  variable loop_columns {vfwd vret ifwd iret}
  variable pi [expr {acos(-1.0)}]
}

# COMPLEX ARITHMETIC
# A complex number is the list {re im}.
proc loopgain::add {a b} {
  lassign $a ar ai
  lassign $b br bi
  list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc loopgain::mul {a b} {
  lassign $a ar ai
  lassign $b br bi
  list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::div {a b} {
  lassign $a ar ai
  lassign $b br bi
  set d [expr {$br * $br + $bi * $bi}]
  if {$d == 0.0} { error "division by zero" }
  list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc loopgain::magnitude_db {a} {
  lassign $a re im
  set m [expr {hypot($re, $im)}]
  if {$m == 0.0} { error "zero magnitude" }
  expr {20.0 * log10($m)}
}

proc loopgain::phase_deg {a} {
  variable pi
  lassign $a re im
  expr {atan2($im, $re) * 180.0 / $pi}
}

# RECORD
# The table that wrdata writes with wr_vecnames and wr_singlescale: the scale
# (frequency) once, then each vector, whose name is repeated over a real and
# an imaginary column when it is complex. Returns a dict of the frequencies
# and of each vector as a list of complex values.
proc loopgain::read_record {file_name} {
  set lines [split [string trim [values::read_text $file_name]] \n]
  set names [regexp -all -inline {\S+} [lindex $lines 0]]
  if {[lindex $names 0] ne "frequency"} {
    error "$file_name: the first line names no frequency column"
  }

  set vectors {}
  set columns {}
  set index 1
  while {$index < [llength $names]} {
    set name [lindex $names $index]
    if {$name in $vectors} { error "$file_name: vector '$name' appears twice" }
    lappend vectors $name
    if {[lindex $names $index+1] eq $name} {
      lappend columns [list $name $index [expr {$index + 1}]]
      incr index 2
    } else {
      lappend columns [list $name $index {}]
      incr index
    }
  }

  set record [dict create frequency {}]
  foreach name $vectors { dict set record $name {} }
  set previous {}
  set row_number 1
  foreach line [lrange $lines 1 end] {
    incr row_number
    set fields [values::fields $file_name $line $row_number [llength $names]]
    foreach field $fields {
      if {![values::is_number $field]} {
        error "$file_name line $row_number: '$field' is not a number"
      }
    }
    set f [expr {double([lindex $fields 0])}]
    if {$f <= 0.0 || ($previous ne {} && $f <= $previous)} {
      error "$file_name line $row_number: frequency does not increase from zero"
    }
    set previous $f
    dict lappend record frequency $f
    foreach column $columns {
      lassign $column name re im
      set value [list [expr {double([lindex $fields $re])}] \
                     [expr {$im eq {} ? 0.0 : double([lindex $fields $im])}]]
      dict lappend record $name $value
    }
  }
  if {[llength [dict get $record frequency]] < 2} {
    error "$file_name has fewer than two data rows"
  }
  return $record
}

proc loopgain::column {record name file_name} {
  if {![dict exists $record $name] || $name eq "frequency"} {
    error "$file_name: no vector '$name'"
  }
  dict get $record $name
}

# DOUBLE INJECTION
# Voltage injection: Tv = -vret/vfwd, the two sides of the series source.
# Current injection: Ti = iret/ifwd, the currents leaving the injection node
# into each side. Middlebrook's combination gives the loop gain with both
# sides loaded as in the closed loop.
proc loopgain::middlebrook {tv ti} {
  set numerator [add [mul $tv $ti] {-1.0 0.0}]
  set denominator [add [add $tv $ti] {2.0 0.0}]
  div $numerator $denominator
}

proc loopgain::loop_gain {record file_name} {
  variable loop_columns
  foreach name $loop_columns {
    set $name [column $record $name $file_name]
  }
  set loop {}
  set row 0
  foreach f [dict get $record frequency] a $vfwd b $vret c $ifwd d $iret {
    incr row
    if {[catch {
      set tv [mul {-1.0 0.0} [div $b $a]]
      set ti [div $d $c]
      lappend loop [middlebrook $tv $ti]
    } message]} {
      error "$file_name row $row ([format %g $f] Hz): $message"
    }
  }
  return $loop
}

# PHASE
# Unwrapped from the first point, which is taken in (-180, 180]. A step of
# more than 180 degrees between neighbours is read as a wrap.
proc loopgain::unwrap {loop} {
  set phases {}
  set turns 0.0
  set previous {}
  foreach value $loop {
    set p [phase_deg $value]
    if {$previous eq {} && $p == -180.0} { set p 180.0 }
    if {$previous ne {}} {
      while {$p + $turns - $previous > 180.0} { set turns [expr {$turns - 360.0}] }
      while {$p + $turns - $previous <= -180.0} { set turns [expr {$turns + 360.0}] }
    }
    set previous [expr {$p + $turns}]
    lappend phases $previous
  }
  return $phases
}

# UNITY CROSSINGS
# Magnitude in dB and unwrapped phase are interpolated linearly in log
# frequency between the two points around each crossing. The loop must start
# above unity within 90 degrees of zero and end below unity, so a record of the
# wrong sign or one that misses the crossover fails.
# Each crossing also carries the net number of times the phase has risen
# through 180 degrees (mod 360) above unity, falls counting against rises.
proc loopgain::crossings {frequencies loop} {
  set magnitudes [lmap value $loop { magnitude_db $value }]
  set phases [unwrap $loop]
  if {[lindex $magnitudes 0] <= 0.0} {
    error "the loop gain starts at [format %.2f [lindex $magnitudes 0]] dB, below unity: no crossover"
  }
  if {abs([lindex $phases 0]) >= 90.0} {
    error "the loop gain starts at [format %.1f [lindex $phases 0]] degrees, so the loop\
           feeds back positively at [format %g [lindex $frequencies 0]] Hz"
  }
  if {[lindex $magnitudes end] >= 0.0} {
    error "the loop gain is still [format %.2f [lindex $magnitudes end]] dB at\
           [format %g [lindex $frequencies end]] Hz: no crossover in the record"
  }
  set found {}
  set turns 0
  for {set k 1} {$k < [llength $loop]} {incr k} {
    set m0 [lindex $magnitudes $k-1]
    set m1 [lindex $magnitudes $k]
    set p0 [lindex $phases $k-1]
    set p1 [lindex $phases $k]
    if {$m0 > 0.0 && $m1 > 0.0} {
      set step [expr {int(floor(($p1 - 180.0) / 360.0) - floor(($p0 - 180.0) / 360.0))}]
      if {$step > 0 && $m1 >= $m0} {
        error "the phase rises through 180 degrees with the gain rising at\
               [format %g [lindex $frequencies $k]] Hz, which encircles -1"
      }
      incr turns $step
    }
    if {($m0 > 0.0) == ($m1 > 0.0)} continue
    set w [expr {$m0 / ($m0 - $m1)}]
    set x0 [expr {log10([lindex $frequencies $k-1])}]
    set x1 [expr {log10([lindex $frequencies $k])}]
    set f [expr {10.0 ** ($x0 + $w * ($x1 - $x0))}]
    set p [expr {$p0 + $w * ($p1 - $p0)}]
    lappend found [list $f $p $turns]
  }
  return $found
}

# MARGIN
# 180 degrees plus the unwrapped phase at the crossover. A phase that rose
# through 180 degrees above unity, while the magnitude fell, comes from a
# right-half-plane pole pair of the broken loop, as in the CMFB loop of an OTA
# whose input common mode follows its output through Ci. The closed loop then
# needs that encirclement, so each net rise moves the reference by 360 degrees.
# A net fall is a lag past -180 degrees and stays in the margin.
proc loopgain::margin {frequencies loop} {
  set worst {}
  set found [crossings $frequencies $loop]
  foreach crossing $found {
    lassign $crossing f p turns
    set pm [expr {180.0 + $p - 360.0 * max($turns, 0)}]
    if {$worst eq {} || $pm < [lindex $worst 0]} { set worst [list $pm $f $turns] }
  }
  lappend worst [llength $found]
}

# A gain read at the first point, which must lie on the flat part of the record
proc loopgain::dc_gain_db {values file_name name} {
  set g0 [magnitude_db [lindex $values 0]]
  set g1 [magnitude_db [lindex $values 1]]
  if {abs($g1 - $g0) > 0.05} {
    error "$file_name: '$name' changes by [format %.3f [expr {$g1 - $g0}]] dB over its first two\
           points, so its first point is no DC gain"
  }
  return $g0
}

# COMMAND LINE
proc loopgain::main {arguments} {
  if {[llength $arguments] < 1} {
    error "usage: loopgain.tcl FILE ?-margin NAME? ?-unity NAME? ?-crossings NAME? ?-turns NAME? ?-gain VECTOR NAME ...?"
  }
  set rest [lassign $arguments file_name]
  set names [dict create]
  set gains {}
  while {[llength $rest] > 0} {
    set rest [lassign $rest option]
    switch -- $option {
      -margin - -unity - -crossings - -turns {
        if {[llength $rest] < 1} { error "option $option has no value" }
        set rest [lassign $rest name]
        dict set names $option $name
      }
      -gain {
        if {[llength $rest] < 2} { error "option -gain needs a vector and a name" }
        set rest [lassign $rest vector name]
        lappend gains $vector $name
      }
      default { error "unknown option $option" }
    }
  }
  if {[dict size $names] == 0 && [llength $gains] == 0} { error "no figure asked for" }

  set record [read_record $file_name]
  set frequencies [dict get $record frequency]
  set lines {}
  if {[dict size $names] > 0} {
    lassign [margin $frequencies [loop_gain $record $file_name]] pm f turns count
    if {[dict exists $names -margin]} {
      lappend lines [format "%s = %.3f" [dict get $names -margin] $pm]
    }
    if {[dict exists $names -unity]} {
      lappend lines [format "%s = %.4f" [dict get $names -unity] [expr {$f / 1e6}]]
    }
    if {[dict exists $names -crossings]} {
      lappend lines "[dict get $names -crossings] = $count"
    }
    if {[dict exists $names -turns]} {
      lappend lines "[dict get $names -turns] = $turns"
    }
  }
  foreach {vector name} $gains {
    set gain [dc_gain_db [column $record $vector $file_name] $file_name $vector]
    lappend lines [format "%s = %.3f" $name $gain]
  }
  return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run loopgain { puts [loopgain::main $argv] }
}
