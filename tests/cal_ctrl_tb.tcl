#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
switch -- $argv {
  {} { set figures_only 0 }
  -figures { set figures_only 1 }
  default {
    puts stderr "usage: cal_ctrl_tb.tcl ?-figures?"
    exit 2
  }
}
set build [file join $root build]
file mkdir $build
set vvp_file [file join $build cal_ctrl_tb.vvp]
set params [file join $root tests cases model_params_tt.txt]

# COMPILE AND RUN
# A compile error, a crash or a missing summary line fails the test.
if {![file isfile $params]} {
  puts stderr "cal_ctrl_tb: no model parameter file $params"
  exit 1
}
set sources {}
foreach name {rtl/cal_ctrl.sv model/int_step.sv model/modulator.sv tests/cal_ctrl_tb.sv} {
  set path [file join $root $name]
  if {![file isfile $path]} {
    puts stderr "cal_ctrl_tb: missing $path"
    exit 1
  }
  lappend sources $path
}
if {[catch {
  exec iverilog -g2012 -s cal_ctrl_tb -o $vvp_file {*}$sources 2>@1
} message]} {
  puts stderr "cal_ctrl_tb: iverilog failed: $message"
  exit 1
}
if {[catch {exec vvp -n $vvp_file +params=$params} text]} {
  puts stderr "cal_ctrl_tb: vvp failed: $text"
  exit 1
}
puts $text

# SUMMARY
foreach name {failures cal_cycles unknown_outputs} {
  if {![regexp -line "^$name = (-?\\d+)\$" $text -> value($name)]} {
    puts stderr "cal_ctrl_tb: no '$name' line in the testbench output"
    exit 1
  }
}
# As the controller_sim bench (-figures) a run that printed its summary has done its
# job, and the rows judge the counts. As a test, any failed check fails.
if {!$figures_only && ($value(failures) != 0 || $value(unknown_outputs) != 0)} {
  puts stderr "cal_ctrl_tb: $value(failures) failed checks, $value(unknown_outputs) unknown outputs"
  exit 1
}
