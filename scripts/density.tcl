#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]

namespace eval density {
  variable length 32
  variable columns {time dout vin vref}
}

# TABLE
proc density::read_table {file_name} {
  variable columns
  if {![file exists $file_name]} { error "no file $file_name" }
  set channel [open $file_name r]
  set text [read $channel]
  close $channel

  set lines [split [string trim $text] \n]
  if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
    error "$file_name is empty"
  }
  set names [lindex $lines 0]
  foreach name $columns {
    set index [lsearch -exact $names $name]
    if {$index < 0} { error "$file_name: no column '$name' in the first line" }
    lappend indices $index
  }

  set table {}
  set previous {}
  set row_number 1
  foreach line [lrange $lines 1 end] {
    incr row_number
    set fields [values::fields $file_name $line $row_number [llength $names]]
    set row {}
    foreach index $indices {
      set value [lindex $fields $index]
      if {![values::is_number $value]} {
        error "$file_name line $row_number: '$value' is not a number"
      }
      lappend row [expr {double($value)}]
    }
    if {$previous ne {} && [lindex $row 0] <= $previous} {
      error "$file_name line $row_number: time does not increase"
    }
    set previous [lindex $row 0]
    lappend table $row
  }
  if {[llength $table] == 0} { error "$file_name has no data rows" }
  return $table
}

# SAMPLING
# One sample per cycle at offset + k*period, interpolated linearly between
# the two rows around it. Cycles past the last row are left out.
proc density::sample {table period offset threshold} {
  set first_time [lindex $table 0 0]
  set last_time [lindex $table end 0]
  set bits {}
  set inputs {}
  set rows [llength $table]
  set row 0
  for {set k 0} {1} {incr k} {
    set t [expr {$offset + $k * $period}]
    if {$t > $last_time} break
    if {$t < $first_time} {
      error "cycle $k at [format %g $t] s lies before the first row"
    }
    while {$row + 1 < $rows && [lindex $table $row+1 0] < $t} {
      incr row
    }
    lassign [lindex $table $row] t0 dout0 vin0 vref0
    if {$row + 1 < $rows} {
      lassign [lindex $table [expr {$row + 1}]] t1 dout1 vin1 vref1
      set w [expr {($t - $t0) / ($t1 - $t0)}]
    } else {
      lassign [list $t0 $dout0 $vin0 $vref0] t1 dout1 vin1 vref1
      set w 0.0
    }
    set dout [expr {$dout0 + $w * ($dout1 - $dout0)}]
    set vin [expr {$vin0 + $w * ($vin1 - $vin0)}]
    set vref [expr {$vref0 + $w * ($vref1 - $vref0)}]
    lappend bits [expr {$dout > $threshold ? 1 : -1}]
    lappend inputs [expr {abs($vref) > 1e-9 ? $vin / $vref : "none"}]
  }
  return [list $bits $inputs]
}

# FILTER
# Two cascaded 32-cycle boxcars: 63 triangular taps summing to 1, group
# delay 31 cycles. Output n uses bits n-62 to n, and is "" before that.
proc density::taps {} {
  variable length
  set taps {}
  for {set j 0} {$j < 2 * $length - 1} {incr j} {
    lappend taps [expr {double($length - abs($j - ($length - 1))) / ($length * $length)}]
  }
  return $taps
}

proc density::filter {bits} {
  set taps [taps]
  set span [llength $taps]
  set out {}
  for {set n 0} {$n < [llength $bits]} {incr n} {
    if {$n < $span - 1} {
      lappend out ""
      continue
    }
    set sum 0.0
    for {set j 0} {$j < $span} {incr j} {
      set sum [expr {$sum + [lindex $taps $j] * [lindex $bits [expr {$n - $j}]]}]
    }
    lappend out $sum
  }
  return $out
}

proc density::input_at {inputs k} {
  set u [lindex $inputs $k]
  if {$u eq ""} { error "cycle $k lies past the last row" }
  if {$u eq "none"} { error "the reference is zero at cycle $k" }
  return $u
}

# DC MODE
proc density::dc {bits inputs segments} {
  set span [llength [taps]]
  set densities [filter $bits]
  set worst 0.0
  set means {}
  foreach segment $segments {
    lassign $segment first last
    if {$last >= [llength $bits]} {
      error "segment {$first $last} ends past the last sampled cycle [expr {[llength $bits] - 1}]"
    }
    set sum 0.0
    for {set k $first} {$k <= $last} {incr k} {
      set sum [expr {$sum + [input_at $inputs $k]}]
    }
    set mean_u [expr {$sum / ($last - $first + 1)}]
    set count 0
    set density_sum 0.0
    for {set n [expr {$first + $span - 1}]} {$n <= $last} {incr n} {
      set density [lindex $densities $n]
      set worst [expr {max($worst, abs($density - $mean_u))}]
      set density_sum [expr {$density_sum + $density}]
      incr count
    }
    if {$count == 0} {
      error "segment {$first $last} is shorter than the $span-cycle window"
    }
    lappend means [expr {$density_sum / $count}]
  }
  return [list [expr {100.0 * $worst}] $means]
}

# RAMP MODE
proc density::ramp {bits inputs first last delay window} {
  set span [llength [taps]]
  if {$last >= [llength $bits]} {
    error "last cycle $last lies past the last sampled cycle [expr {[llength $bits] - 1}]"
  }
  set densities [filter $bits]
  set worst 0.0
  set count 0
  for {set n [expr {$first + $span - 1}]} {$n <= $last} {incr n} {
    set k [expr {$n - $delay}]
    if {$k < 0} { error "cycle $n with delay $delay reaches before cycle 0" }
    set u [input_at $inputs $k]
    if {abs($u) > $window} continue
    set worst [expr {max($worst, abs([lindex $densities $n] - $u))}]
    incr count
  }
  if {$count == 0} {
    error "no cycle in {$first $last} has a full window and |u| within $window"
  }
  return [list [expr {100.0 * $worst}] $count]
}

proc density::write_columns {file_name bits inputs} {
  set densities [filter $bits]
  set channel [open $file_name w]
  puts $channel "cycle u density"
  for {set n 0} {$n < [llength $bits]} {incr n} {
    set density [lindex $densities $n]
    set u [lindex $inputs $n]
    if {$density eq "" || $u eq "none"} continue
    puts $channel [format "%d %.6f %.6f" $n $u $density]
  }
  close $channel
}

# COMMAND LINE
proc density::number {option value {kind double}} {
  if {$kind eq "integer" ? ![string is integer -strict $value] : ![values::is_number $value]} {
    error "option $option needs a number, got '$value'"
  }
  return $value
}

proc density::main {arguments} {
  if {[llength $arguments] < 2} {
    error "usage: density.tcl dc|ramp FILE -period T -offset T0 -threshold V ..."
  }
  lassign $arguments mode file_name
  if {$mode ni {dc ramp}} { error "unknown mode '$mode'" }
  set options [dict create]
  set segments {}
  set rest [lrange $arguments 2 end]

  # A segment may arrive as one word {first last} or, split by a shell, as two
  while {[llength $rest] > 0} {
    set rest [lassign $rest option]
    if {[llength $rest] == 0} { error "option $option has no value" }
    set rest [lassign $rest value]
    switch -- $option {
      -period - -offset - -threshold - -window {
        dict set options $option [number $option $value]
      }
      -first - -last - -delay {
        dict set options $option [number $option $value integer]
      }
      -write {
        dict set options $option $value
      }
      -segment {
        set bounds [regexp -all -inline {[^\s{},]+} $value]
        if {[llength $bounds] == 1 && [llength $rest] > 0} {
          set rest [lassign $rest second]
          lappend bounds {*}[regexp -all -inline {[^\s{},]+} $second]
        }
        if {[llength $bounds] != 2} { error "option -segment needs two cycle numbers" }
        lassign $bounds first last
        number -segment $first integer
        number -segment $last integer
        if {$first < 0 || $last < $first} { error "segment {$first $last} is empty" }
        lappend segments [list $first $last]
      }
      default { error "unknown option $option" }
    }
  }

  set needed {-period -offset -threshold}
  if {$mode eq "ramp"} { lappend needed -first -last -delay -window }
  foreach option $needed {
    if {![dict exists $options $option]} { error "option $option is missing" }
  }
  if {$mode eq "dc" && [llength $segments] == 0} { error "dc mode needs at least one -segment" }
  if {[dict get $options -period] <= 0} { error "option -period must be positive" }

  set table [read_table $file_name]
  lassign [sample $table [dict get $options -period] [dict get $options -offset] \
               [dict get $options -threshold]] bits inputs

  set lines {}
  if {$mode eq "dc"} {
    lassign [dc $bits $inputs $segments] error_pct means
    lappend lines [format "density_error_pct = %.4f" $error_pct]
    set index 0
    foreach mean $means {
      lappend lines [format "density_%d = %.5f" [incr index] $mean]
    }
  } else {
    set first [dict get $options -first]
    set last [dict get $options -last]
    if {$first < 0 || $last < $first} { error "cycles {$first $last} are empty" }
    lassign [ramp $bits $inputs $first $last [dict get $options -delay] \
                 [dict get $options -window]] error_pct count
    lappend lines [format "tracking_error_pct = %.4f" $error_pct]
    lappend lines "tracking_points = $count"
  }
  if {[dict exists $options -write]} {
    write_columns [dict get $options -write] $bits $inputs
  }
  return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {density::main $argv} result]} {
    puts stderr "density: $result"
    exit 1
  }
  puts $result
}
