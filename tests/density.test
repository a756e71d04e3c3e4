package require tcltest 2
namespace import tcltest::*

set here [file normalize [file dirname [info script]]]
set script [file join $here .. scripts density.tcl]
set cases [file join $here cases]
source $script

configure -tmpdir [file join $here .. build density_test]
file mkdir [temporaryDirectory]

set period 390.625e-9
set offset 370.625e-9
set vdd 1.2
set full_scale 0.8
set common {-period 390.625e-9 -offset 370.625e-9 -threshold 0.6}

# GENERATORS
# A run file as the decks write it: eight rows a cycle, DOUT changing 30 ns
# after the rising CLK edge at period/2, and the input (in units of full
# scale) changing just after the start of its cycle.
proc write_run {name bits inputs} {
  global period vdd full_scale
  set file_name [file join [temporaryDirectory] $name]
  set channel [open $file_name w]
  puts $channel [format " %-15s %-15s %-15s %-15s" time dout vin vref]
  set cycles [llength $bits]
  for {set m 0} {$m <= 8 * $cycles} {incr m} {
    set t [expr {$m * $period / 8}]
    set k [expr {min($cycles - 1, int(floor(($t - $period / 2 - 30e-9) / $period)))}]
    set bit [expr {$k < 0 ? -1 : [lindex $bits $k]}]
    set u [lindex $inputs [expr {max(0, ($m + 7) / 8 - 1)}]]
    puts $channel [format " %.8e  %.8e  %.8e  %.8e " $t \
        [expr {$bit > 0 ? $vdd : 0.0}] [expr {$u * $full_scale}] $full_scale]
  }
  close $channel
  return $file_name
}

proc repeat_pattern {pattern cycles} {
  set bits {}
  for {set k 0} {$k < $cycles} {incr k} {
    lappend bits [lindex $pattern [expr {$k % [llength $pattern]}]]
  }
  return $bits
}

proc constant {value cycles} {
  lrepeat $cycles $value
}

# Second-order loop of the design (a1 = b1 = 0.25, c2 = 0.5, d2 = 0.25),
# whose signal transfer is z^-2.
proc modulate {inputs} {
  set x1 0.0
  set x2 0.0
  set bits {}
  foreach u $inputs {
    set y [expr {$x2 >= 0.0 ? 1 : -1}]
    lappend bits $y
    set x2 [expr {$x2 + 0.5 * $x1 - 0.25 * $y}]
    set x1 [expr {$x1 + 0.25 * ($u - $y)}]
  }
  return $bits
}

proc run_density {args} {
  set error_file [file join [temporaryDirectory] stderr.txt]
  set status 0
  if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $error_file} out options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
      set status [lindex $code 2]
      regsub {\n?child process exited abnormally$} $out "" out
    } else {
      set status -1
    }
  }
  set channel [open $error_file r]
  set err [read $channel]
  close $channel
  return [dict create status $status out $out err $err]
}

proc figures {result} {
  if {[dict get $result status] != 0} {
    return -code error "density failed: [dict get $result err]"
  }
  set values [dict create]
  foreach line [split [dict get $result out] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
  }
  return $values
}

proc refused {result} {
  expr {[dict get $result status] != 0 && [string trim [dict get $result out]] eq ""
        && [string trim [dict get $result err]] ne ""}
}

proc near {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance}
}

# FILTER
test taps-1 {63 triangular taps summing to 1} -body {
  set taps [density::taps]
  list [llength $taps] [expr {[tcl::mathop::+ {*}$taps]}] \
      [expr {[lindex $taps 0] * 1024}] [expr {[lindex $taps 31] * 1024}] \
      [expr {[lindex $taps 62] * 1024}]
} -result {63 1.0 1.0 32.0 1.0}

# DC KNOWN ANSWERS
# Each 32-cycle boxcar holds whole periods of these patterns, so the
# density is exact.
set plus_half [write_run plus_half.txt [repeat_pattern {1 1 1 -1} 200] [constant 0.5 200]]
set minus_half [write_run minus_half.txt [repeat_pattern {1 -1 -1 -1} 200] [constant -0.5 200]]
set plus_error [write_run plus_error.txt [repeat_pattern {1 1 1 -1} 200] [constant 0.45 200]]

test dc-1 {+0.5 of full scale reads 0.5} -body {
  set values [figures [run_density dc $plus_half {*}$common -segment {20 199}]]
  list [dict get $values density_1] [near [dict get $values density_error_pct] 0 1e-4]
} -result {0.50000 1}

test dc-2 {-0.5 of full scale reads -0.5} -body {
  set values [figures [run_density dc $minus_half {*}$common -segment {20 199}]]
  list [dict get $values density_1] [near [dict get $values density_error_pct] 0 1e-4]
} -result {-0.50000 1}

test dc-3 {an input 0.05 below the density reads 5%} -body {
  set values [figures [run_density dc $plus_error {*}$common -segment {20 199}]]
  near [dict get $values density_error_pct] 5.0 1e-3
} -result 1

# One segment off by 5% and one by 1%, named in both orders
set two_levels [write_run two_levels.txt \
    [concat [repeat_pattern {1 1 1 -1} 200] [repeat_pattern {1 -1 -1 -1} 200]] \
    [concat [constant 0.45 200] [constant -0.49 200]]]

test dc-4 {the worst segment wins, large one first} -body {
  set values [figures [run_density dc $two_levels {*}$common -segment {0 199} -segment {200 399}]]
  list [near [dict get $values density_error_pct] 5.0 1e-3] \
      [dict get $values density_1] [dict get $values density_2]
} -result {1 0.50000 -0.50000}

test dc-5 {the worst segment wins, small one first} -body {
  set values [figures [run_density dc $two_levels {*}$common -segment {200 399} -segment {0 199}]]
  list [near [dict get $values density_error_pct] 5.0 1e-3] \
      [dict get $values density_1] [dict get $values density_2]
} -result {1 -0.50000 0.50000}

test dc-6 {segment split into two words by a shell} -body {
  set values [figures [run_density dc $plus_error {*}$common -segment "{20" "199}"]]
  near [dict get $values density_error_pct] 5.0 1e-3
} -result 1

# The second-order loop at +0.5 then -0.5, cut as in the dc_steps bench
set steps [write_run steps.txt \
    [modulate [concat [constant 0.5 222] [constant -0.5 100]]] \
    [concat [constant 0.5 222] [constant -0.5 100]]]

test dc-7 {second-order loop at +0.5 and -0.5} -body {
  set values [figures [run_density dc $steps {*}$common -segment {130 220} -segment {226 314}]]
  list [near [dict get $values density_1] 0.5 0.01] [near [dict get $values density_2] -0.5 0.01] \
      [expr {[dict get $values density_error_pct] < 1.0}]
} -result {1 1 1}

# SAMPLING INSTANT
# DOUT is low only from period/4 to 3 period/8 of each cycle, so the offset
# alone decides the reading.
set notch [file join [temporaryDirectory] notch.txt]
set channel [open $notch w]
puts $channel " time dout vin vref"
for {set m 0} {$m <= 8 * 100} {incr m} {
  puts $channel [format " %.8e %.8e %.8e %.8e" [expr {$m * $period / 8}] \
      [expr {$m % 8 == 2 || $m % 8 == 3 ? 0.0 : $vdd}] $full_scale $full_scale]
}
close $channel

test sample-1 {sampled at the given offset} -body {
  set late [figures [run_density dc $notch -period $period -offset $offset -threshold 0.6 -segment {0 99}]]
  set early [figures [run_density dc $notch -period $period -offset 122e-9 -threshold 0.6 -segment {0 99}]]
  list [dict get $late density_1] [dict get $early density_1]
} -result {1.00000 -1.00000}

# RAMP
# -0.62 to +0.62 of full scale over 270 cycles, as in the ramp bench
set ramp_inputs {}
for {set k 0} {$k < 270} {incr k} {
  lappend ramp_inputs [expr {-0.62 + 1.24 * $k / 269.0}]
}
set ramp [write_run ramp.txt [modulate $ramp_inputs] $ramp_inputs]
set ramp_options [list {*}$common -first 16 -last 269 -window 0.5]

set expected_points 0
for {set n [expr {16 + 62}]} {$n <= 269} {incr n} {
  if {abs([lindex $ramp_inputs [expr {$n - 33}]]) <= 0.5} { incr expected_points }
}

test ramp-1 {aligned ramp tracks within 1%} -body {
  set values [figures [run_density ramp $ramp {*}$ramp_options -delay 33]]
  list [expr {[dict get $values tracking_error_pct] < 1.0}] [dict get $values tracking_points]
} -result [list 1 $expected_points]

test ramp-2 {a delay 10 cycles short reads a larger error} -body {
  set aligned [figures [run_density ramp $ramp {*}$ramp_options -delay 33]]
  set short [figures [run_density ramp $ramp {*}$ramp_options -delay 23]]
  expr {[dict get $short tracking_error_pct] > [dict get $aligned tracking_error_pct] + 3.0}
} -result 1

test ramp-3 {a delay 10 cycles long reads a larger error} -body {
  set aligned [figures [run_density ramp $ramp {*}$ramp_options -delay 33]]
  set long [figures [run_density ramp $ramp {*}$ramp_options -delay 43]]
  expr {[dict get $long tracking_error_pct] > [dict get $aligned tracking_error_pct] + 3.0}
} -result 1

test write-1 {columns written for plotting} -body {
  set columns [file join [temporaryDirectory] columns.txt]
  figures [run_density dc $plus_half {*}$common -segment {20 199} -write $columns]
  set channel [open $columns r]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  list [lindex $lines 0] [lindex $lines 1] [llength $lines]
} -result {{cycle u density} {62 0.500000 0.500000} 139}

# REFUSED INPUTS
test refuse-1 {missing file} -body {
  refused [run_density dc [file join $cases no_such_file.txt] {*}$common -segment {0 99}]
} -result 1

test refuse-2 {empty file} -body {
  refused [run_density dc [file join $cases density_empty.txt] {*}$common -segment {0 99}]
} -result 1

test refuse-3 {names but no rows} -body {
  refused [run_density dc [file join $cases density_header_only.txt] {*}$common -segment {0 99}]
} -result 1

test refuse-4 {garbled number} -body {
  refused [run_density dc [file join $cases density_garbled.txt] {*}$common -segment {0 0}]
} -result 1

test refuse-5 {row with a field missing} -body {
  refused [run_density dc [file join $cases density_short_row.txt] {*}$common -segment {0 0}]
} -result 1

test refuse-6 {no line of names} -body {
  refused [run_density dc [file join $cases density_no_header.txt] {*}$common -segment {0 0}]
} -result 1

test refuse-7 {time going backwards} -body {
  refused [run_density dc [file join $cases density_time_backwards.txt] {*}$common -segment {0 0}]
} -result 1

test refuse-8 {nan in a row} -body {
  refused [run_density dc [file join $cases density_nan.txt] {*}$common -segment {0 0}]
} -result 1

test refuse-9 {non-numeric option} -body {
  list [refused [run_density dc $plus_half -period abc -offset $offset -threshold 0.6 -segment {20 199}]] \
      [refused [run_density dc $plus_half -period $period -offset $offset -threshold nan -segment {20 199}]] \
      [refused [run_density ramp $ramp {*}$common -first 16 -last 269 -delay 3x -window 0.5]]
} -result {1 1 1}

test refuse-10 {missing and unknown options} -body {
  list [refused [run_density dc $plus_half -period $period -offset $offset -segment {20 199}]] \
      [refused [run_density dc $plus_half {*}$common]] \
      [refused [run_density dc $plus_half {*}$common -segment {20 199} -gain 2]] \
      [refused [run_density ramp $ramp {*}$common -first 16 -last 269 -delay 33]] \
      [refused [run_density fft $plus_half {*}$common -segment {20 199}]]
} -result {1 1 1 1 1}

test refuse-11 {segment shorter than the window} -body {
  refused [run_density dc $plus_half {*}$common -segment {20 81}]
} -result 1

test refuse-12 {segment past the data} -body {
  refused [run_density dc $plus_half {*}$common -segment {20 250}]
} -result 1

test refuse-13 {ramp with no cycle inside the window} -body {
  list [refused [run_density ramp $plus_half {*}$common -first 16 -last 199 -delay 33 -window 0.1]] \
      [refused [run_density ramp $ramp {*}$common -first 16 -last 70 -delay 33 -window 0.5]]
} -result {1 1}

test refuse-14 {zero reference} -body {
  set flat [file join [temporaryDirectory] zero_reference.txt]
  set channel [open $flat w]
  puts $channel " time dout vin vref"
  for {set m 0} {$m <= 8 * 100} {incr m} {
    puts $channel [format " %.8e %.8e 0.0 0.0" [expr {$m * $period / 8}] [expr {$m % 2 ? $vdd : 0.0}]]
  }
  close $channel
  refused [run_density dc $flat {*}$common -segment {0 99}]
} -result 1

set failed [expr {$tcltest::numTests(Failed) > 0}]
file delete {*}[glob -nocomplain -directory [temporaryDirectory] *.txt]
cleanupTests
exit $failed
