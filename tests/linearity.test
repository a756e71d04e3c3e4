source [file join [file dirname [info script]] common.tcl]
source [file join $scripts linearity.tcl]

# KNOWN ANSWERS
# All three runs start at -0.64 V, and the zero-size step moves the output by
# 2 mV of charge injection. The small step (ideal 50 mV) has a gain of 1.
proc step_log {name full_gain {zero_move 0.002}} {
  set start -0.64
  set lines [list \
      "full_start = $start" \
      "full_end = [expr {$start + 0.4 * $full_gain + $zero_move}]" \
      "full_ideal = 0.4" \
      "small_start = $start" \
      "small_end = [expr {$start + 0.05 + $zero_move}]" \
      "small_ideal = 0.05" \
      "zero_start = $start" \
      "zero_end = [expr {$start + $zero_move}]"]
  write_file $name [join $lines \n]\n
}

test linearity-1 {a full step 0.5% short reads -0.5%} -body {
  figures [run_script linearity.tcl [step_log short.log 0.995]]
} -result {step_linearity_pct -0.5000}

test linearity-2 {a full step 0.5% long reads +0.5%} -body {
  figures [run_script linearity.tcl [step_log long.log 1.005]]
} -result {step_linearity_pct 0.5000}

test linearity-3 {the zero-size step is taken off both} -body {
  set values [figures [run_script linearity.tcl [step_log injected.log 1.0 0.02]]]
  near [dict get $values step_linearity_pct] 0.0 1e-4
} -result 1

test linearity-4 {procedure with a small step of gain 0.98} -body {
  format %.4f [linearity::step_linearity_pct {-0.64 -0.24 0.4} {-0.64 -0.591 0.05} {-0.64 -0.64}]
} -result 2.0408

# REFUSED INPUTS
test refuse-1 {missing and empty logs} -body {
  list [refused [run_script linearity.tcl [file join $cases no_such_file.txt]]] \
      [refused [run_script linearity.tcl [file join $cases values_empty.txt]]]
} -result {1 1}

test refuse-2 {the zero-size step missing} -body {
  set text [string map {zero_end zero_stop} [read [open [step_log any.log 1.0]]]]
  refused [run_script linearity.tcl [write_file no_zero.log $text]]
} -result 1

test refuse-3 {a garbled reading} -body {
  set text [string map {"full_ideal = 0.4" "full_ideal = O.4"} [read [open [step_log any.log 1.0]]]]
  refused [run_script linearity.tcl [write_file garbled.log $text]]
} -result 1

test refuse-4 {a zero ideal step} -body {
  set text [string map {"small_ideal = 0.05" "small_ideal = 0.0"} [read [open [step_log any.log 1.0]]]]
  refused [run_script linearity.tcl [write_file zero_ideal.log $text]]
} -result 1

test refuse-5 {a reading printed twice} -body {
  set text [read [open [step_log any.log 1.0]]]
  refused [run_script linearity.tcl [write_file twice.log "$text$text"]]
} -result 1

finish
