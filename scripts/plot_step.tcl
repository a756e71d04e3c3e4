#!/usr/bin/env tclsh
# Usage: tclsh scripts/plot_step.tcl ?-run TEXT? STEP_FILE PNG_FILE FROM_NS TO_NS
# STEP_FILE is the wrdata output of int1_step (time, vout, sp, sn per line, one header
# line). The title names the run (TEXT, or the folder of STEP_FILE) and the commit.

set run ""
if {[lindex $argv 0] eq "-run"} {
  set run [lindex $argv 1]
  set argv [lrange $argv 2 end]
}
if {[llength $argv] != 4} {
  puts stderr "usage: plot_step.tcl ?-run TEXT? STEP_FILE PNG_FILE FROM_NS TO_NS"
  exit 2
}
lassign $argv step_file png_file from_ns to_ns
foreach value [list $from_ns $to_ns] {
  if {![string is double -strict $value]} {
    puts stderr "plot_step: '$value' is not a time in ns"
    exit 2
  }
}
if {$run eq ""} { set run "the run in [file dirname $step_file]" }
if {[catch {exec git -C [file dirname [info script]] describe --always --dirty} commit]} {
  puts stderr "plot_step: cannot name the commit: $commit"
  exit 1
}

# READ
if {![file readable $step_file]} {
  puts stderr "plot_step: cannot read $step_file"
  exit 1
}
set channel [open $step_file r]
gets $channel header
if {[llength $header] != 4} {
  puts stderr "plot_step: $step_file does not start with four column names"
  exit 1
}
set data [file rootname $png_file].dat
file mkdir [file dirname $png_file]
set out [open $data w]
set points 0
while {[gets $channel line] >= 0} {
  if {[llength $line] != 4} {
    puts stderr "plot_step: bad line in $step_file: $line"
    exit 1
  }
  lassign $line time vout sp sn
  set ns [expr {$time * 1e9}]
  if {$ns < $from_ns || $ns > $to_ns} continue
  puts $out "[expr {$ns - $from_ns}] $vout $sp $sn"
  incr points
}
close $channel
close $out
if {$points < 10} {
  puts stderr "plot_step: only $points points between $from_ns and $to_ns ns"
  exit 1
}

# PLOT
set title [string map {\" '} "Integrator-1 step, $run, at $commit"]
set script [string map [list @PNG@ $png_file @DATA@ $data @TITLE@ $title] {
set terminal pngcairo size 640,440 font ",10"
set output "@PNG@"
set title "@TITLE@" font ",9" noenhanced
set xlabel "time from the window start (ns)"
set ylabel "integrator-1 output, differential (V)"
set y2label "summing nodes (V)"
set ytics nomirror
set y2tics
set grid
set key bottom right
plot "@DATA@" using 1:2 title "OUTP - OUTN" with lines lw 2 lc rgb "blue", \
     "@DATA@" using 1:3 axes x1y2 title "SP" with lines lc rgb "red", \
     "@DATA@" using 1:4 axes x1y2 title "SN" with lines lc rgb "orange"
}]
if {[catch {exec gnuplot << $script} message]} {
  puts stderr "plot_step: gnuplot failed: $message"
  exit 1
}
puts "wrote $png_file ($points points)"
