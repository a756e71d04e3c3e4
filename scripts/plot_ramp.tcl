#!/usr/bin/env tclsh
# Usage: tclsh scripts/plot_ramp.tcl ?-run TEXT? DENSITY_FILE PNG_FILE ?DELAY?
# DENSITY_FILE is the -write output of density.tcl (cycle, u, density per line). The
# title names the run (TEXT, or the folder of DENSITY_FILE) and the commit.

set run ""
if {[lindex $argv 0] eq "-run"} {
  set run [lindex $argv 1]
  set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2 || [llength $argv] > 3} {
  puts stderr "usage: plot_ramp.tcl ?-run TEXT? DENSITY_FILE PNG_FILE ?DELAY?"
  exit 2
}
lassign $argv density_file png_file delay
if {$delay eq ""} { set delay 33 }
if {$run eq ""} { set run "the run in [file dirname $density_file]" }
if {[catch {exec git -C [file dirname [info script]] describe --always --dirty} commit]} {
  puts stderr "plot_ramp: cannot name the commit: $commit"
  exit 1
}

# READ
if {![file readable $density_file]} {
  puts stderr "plot_ramp: cannot read $density_file"
  exit 1
}
set channel [open $density_file r]
gets $channel header
if {$header ne "cycle u density"} {
  puts stderr "plot_ramp: $density_file does not start with 'cycle u density'"
  exit 1
}
while {[gets $channel line] >= 0} {
  lassign $line cycle u density
  set input($cycle) $u
  set output($cycle) $density
}
close $channel

# ALIGN
# The density at cycle n belongs to the input of cycle n - delay.
set data [file rootname $png_file].dat
file mkdir [file dirname $png_file]
set channel [open $data w]
set points 0
foreach cycle [lsort -integer [array names output]] {
  set source [expr {$cycle - $delay}]
  if {![info exists input($source)]} continue
  puts $channel "$input($source) $output($cycle) [expr {100.0 * ($output($cycle) - $input($source))}]"
  incr points
}
close $channel
if {$points == 0} {
  puts stderr "plot_ramp: no cycle has both an input and a density"
  exit 1
}

# PLOT
set title [string map {\" '} "Ramp density, $run, at $commit"]
set script [string map [list @PNG@ $png_file @DATA@ $data @TITLE@ $title] {
set terminal pngcairo size 640,440 font ",10"
set output "@PNG@"
set title "@TITLE@" font ",9" noenhanced
set xlabel "input (fraction of full scale)"
set ylabel "bitstream density (sinc^2, 2 x 32 cycles)"
set y2label "error (% of full scale)"
set ytics nomirror
set y2tics
set y2range [-4:4]
set grid
set key top left
plot x title "ideal" with lines lc rgb "gray", \
     "@DATA@" using 1:2 title "density" with lines lw 2 lc rgb "blue", \
     "@DATA@" using 1:3 axes x1y2 title "error" with lines lc rgb "red"
}]
if {[catch {exec gnuplot << $script} message]} {
  puts stderr "plot_ramp: gnuplot failed: $message"
  exit 1
}
puts "wrote $png_file ($points points)"
