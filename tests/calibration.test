source [file join [file dirname [info script]] common.tcl]
source [file join $scripts calibration.tcl]

proc run_report {name} {
  run_script calibration.tcl [file join $::cases $name]
}

proc figure {result name} {
  dict get [figures $result] $name
}

# OFFSET FROM DRIFT
test drift-positive {4 mV over 16 cycles at a1 = 0.25 is 1 mV} -body {
  format %.6f [calibration::offset_mv 0.010 0.014]
} -result 1.000000

test drift-negative {the sign follows the drift} -body {
  format %.6f [calibration::offset_mv 0.014 0.010]
} -result -1.000000

# NEAREST CODE
test nearest-above {+0.71 mV chose 17 and left -1.40 mV, where 16 is nearest} -body {
  calibration::nearest_code 0.71 -1.40 17
} -result 16

test nearest-below {-0.34 mV chose 16 and left -1.04 mV, where 15 is nearest} -body {
  calibration::nearest_code -0.34 -1.04 16
} -result 15

test nearest-opposite-sign {a step of the other sign mirrors the answer} -body {
  calibration::nearest_code -0.71 1.40 14
} -result 15

test nearest-clipped {an offset past the range gives the end code} -body {
  calibration::nearest_code 30.0 28.6 31
} -result 31

test code-not-five-bit {a code outside 0 to 31 fails} -body {
  catch {calibration::nearest_code 0.5 0.1 32}
} -result 1

test no-step {a chosen code that moved nothing fails} -body {
  catch {calibration::nearest_code 0.5 0.5 17}
} -result 1

# WHOLE REPORT
test report-sample7 {figures of a logged sample} -body {
  set result [run_report calibration_sample7.log]
  list [figure $result offset_signed_before_mv] [figure $result residual_offset_mv] \
    [figure $result nearest_code] [figure $result code_error]
} -result {0.71 1.4 16 1}

test report-sample4 {a chosen code one above the nearest} -body {
  set result [run_report calibration_sample4.log]
  list [figure $result offset_before_trim_mv] [figure $result residual_signed_mv] [figure $result code_error]
} -result {0.34 -1.04 1}

test report-missing {a missing residual value fails} -body {
  refused [run_report calibration_no_residual.log]
} -result 1

test report-garbled {a NaN in the log fails} -body {
  refused [run_report calibration_garbled.log]
} -result 1

test report-no-file {a missing log fails} -body {
  refused [run_report calibration_none.log]
} -result 1

# TRIAL TABLE
proc trial_values {rows key} {
  lmap row $rows { format %.3f [dict get $row $key] }
}

proc edited_trials {name from to} {
  set channel [open [file join $::cases calibration_trials_exact.txt] r]
  set text [read $channel]
  close $channel
  set edited [string map [list $from $to] $text]
  if {$edited eq $text} { error "'$from' is not in the exact trials" }
  write_file $name $edited
}

test trials-read {volts and seconds become mV, rows in trial order} -body {
  set rows [calibration::read_trials [file join $cases calibration_trials_exact.txt]]
  list [lmap row $rows { dict get $row code }] [trial_values $rows offset_mv] \
    [trial_values $rows reset_mv] [trial_values $rows int2_mv] [lmap row $rows { dict get $row dout }]
} -result {{16 8 12 14 15} {-0.600 10.600 5.000 2.200 0.800} {-3.000 -3.500 -2.500 -3.200 -4.000} {-36.000 240.500 107.500 32.600 -8.000} {0 1 1 1 0}}

test trials-missing {a missing, empty or headless file fails} -body {
  list [catch {calibration::read_trials [file join $cases calibration_trials_none.txt]}] \
    [catch {calibration::read_trials [file join $cases values_empty.txt]}] \
    [catch {calibration::read_trials [edited_trials headless.txt "trial code " "code trial "]}]
} -result {1 1 1}

test trials-garbled {a NaN, a cut row or a missing trial fails} -body {
  list [catch {calibration::read_trials [file join $cases calibration_trials_garbled.txt]}] \
    [catch {calibration::read_trials [file join $cases calibration_trials_four.txt]}] \
    [catch {calibration::read_trials [edited_trials cut.txt " 0.0142 0.015 -0.008 0" " 0.0142 0.015 -0.008"]}]
} -result {1 1 1}

test trials-fields {trial order, code and DOUT are checked} -body {
  list [catch {calibration::read_trials [edited_trials order.txt "\n2 8 " "\n3 8 "]}] \
    [catch {calibration::read_trials [edited_trials code.txt "\n2 8 " "\n2 32 "]}] \
    [catch {calibration::read_trials [edited_trials dout.txt "0.0326 1" "0.0326 0.5"]}]
} -result {1 1 1}

test trials-latch {a decision latched a cycle late fails} -body {
  calibration::read_trials [edited_trials late.txt 3.456375E-05 3.495438E-05]
} -returnCodes error -match glob -result {*latched after 17 cycles*}

# SEARCH ORDER
test search-exact {the trials follow cal_ctrl and end on the chosen code} -body {
  calibration::check_search [calibration::read_trials [file join $cases calibration_trials_exact.txt]] 14
} -result {}

test search-wrong-code {a chosen code the trials do not give fails} -body {
  calibration::check_search [calibration::read_trials [file join $cases calibration_trials_exact.txt]] 15
} -returnCodes error -match glob -result {*lead to code 14*}

test search-wrong-dout {a DOUT that does not give the next code fails} -body {
  calibration::check_search [calibration::read_trials [edited_trials flipped.txt "0.1075 1" "0.1075 0"]] 14
} -returnCodes error -match glob -result {*trial 4 tried code 14, where the decisions before it give 10*}

# GAIN AND RESET WEIGHT
proc synthetic {gain weight pairs} {
  set rows {}
  foreach {offset reset} $pairs {
    lappend rows [dict create offset_mv $offset reset_mv $reset \
      int2_mv [expr {$gain * ($offset + $weight * $reset)}]]
  }
  return $rows
}

proc fitted {rows} {
  set fit [calibration::fit $rows]
  list [format %.3f [dict get $fit gain]] [format %.3f [dict get $fit weight]] [format %.2f [dict get $fit rms_mv]]
}

test fit-exact {25 per mV and 0.28 come back from the trial table} -body {
  fitted [calibration::read_trials [file join $cases calibration_trials_exact.txt]]
} -result {25.000 0.280 0.00}

test fit-orders {the same rows in reverse order fit the same} -body {
  set rows [calibration::read_trials [file join $cases calibration_trials_exact.txt]]
  list [fitted $rows] [fitted [lreverse $rows]]
} -result {{25.000 0.280 0.00} {25.000 0.280 0.00}}

test fit-sign {a reset state that pushes the other way gives a negative weight} -body {
  fitted [synthetic 12 -0.5 {-0.6 -3.0 10.6 -3.5 5.0 -2.5 2.2 -3.2 0.8 -4.0}]
} -result {12.000 -0.500 0.00}

test fit-pooled {two samples of unequal gain and weight, fitted together} -body {
  set rows {}
  foreach sample {3 12} {
    lappend rows {*}[calibration::read_trials [file join $cases calibration_run calibration ss_cold_sample_$sample trials.txt]]
  }
  fitted $rows
} -result {26.655 0.305 6.81}

test fit-degenerate {reset states in proportion to the offsets fail} -body {
  calibration::fit [synthetic 25 0.28 {1.0 2.0 2.0 4.0 -3.0 -6.0 0.5 1.0}]
} -returnCodes error -match glob -result {*do not separate*}

test fit-too-few {two trials fail} -body {
  catch {calibration::fit [synthetic 25 0.28 {1.0 2.0 2.0 -4.0}]}
} -result 1

test fit-falling {a gain of the wrong sign fails} -body {
  calibration::fit [synthetic -25 0.28 {-0.6 -3.0 10.6 -3.5 5.0 -2.5 2.2 -3.2}]
} -returnCodes error -match glob -result {*falls with the offset*}

test separable-limit {a squared cosine of 0.98 separates, 0.995 does not} -body {
  # offsets (1, 0) and resets (c, s) over two rows, plus a third row of zeros
  set rows {}
  foreach cosine {0.98995 0.99750} {
    set sine [expr {sqrt(1 - $cosine ** 2)}]
    lappend rows [calibration::separable [synthetic 25 0.28 [list 1.0 $cosine 0.0 $sine 0.0 0.0]]]
  }
  return $rows
} -result {1 0}

test gain-at-weight {the gain at a given weight, in either row order} -body {
  set rows [calibration::read_trials [file join $cases calibration_trials_exact.txt]]
  list [format %.3f [calibration::gain_at $rows 0.28]] [format %.3f [calibration::gain_at [lreverse $rows] 0.28]] \
    [format %.3f [calibration::gain_at $rows 0.30532529]]
} -result {25.000 25.000 25.234}

test gain-at-refused {no offset at all, or a falling gain, fails} -body {
  list [catch {calibration::gain_at [synthetic 25 0.28 {0.0 0.0 0.0 0.0}] 0.28}] \
    [catch {calibration::gain_at [synthetic -25 0.28 {1.0 0.5 2.0 0.1}] 0.28}]
} -result {1 1}

test span-orders {smallest and largest in either order} -body {
  list [calibration::span {26.1 24.3 28.9}] [calibration::span {28.9 24.3 26.1}] [catch {calibration::span {}}]
} -result {{24.3 28.9} {24.3 28.9} 1}

# RECORD OF A RUN
proc record {folder} {
  set output [file join [temporaryDirectory] calibration_codes.txt]
  file delete $output
  set result [run_script calibration_codes.tcl [file join $::cases $folder] $output]
  if {[dict get $result status] != 0} { return -code error [dict get $result err] }
  set channel [open $output r]
  set text [read $channel]
  close $channel
  return $text
}

proc record_lines {text pattern} {
  lsearch -all -inline -glob [split $text \n] $pattern
}

test record-summary {both samples, in sample order, with their fits} -body {
  set text [record calibration_run]
  list [record_lines $text "2 of 2 samples*"] [record_lines $text "| 3 | -0.600 |*"] [record_lines $text "| 12 | +0.900 |*"]
} -result {{{2 of 2 samples chose a code other than the nearest.}} {{| 3 | -0.600 | 14 | 15 | -1 | +1.500 | 25.2 | 0.280 |}} {{| 12 | +0.900 | 17 | 16 | +1 | -1.200 | 28.0 | 0.300 |}}}

test record-trials {a trial row with its threshold, and the pooled fit} -body {
  set text [record calibration_run]
  list [record_lines $text "| 5 | 15 |*"] [record_lines $text "Over all*"] [record_lines $text "*disagreed*"]
} -result {{{| 5 | 15 | +0.800 | -4.000 | -8.00 | 0 | +1.221 | no |}} {{Over all 10 trials the gain is 26.7 per mV and the weight 0.305, with 6.81 mV rms}} {{DOUT disagreed with the sign of the offset seen in 2 of 10 trials, and}}}

# calibration_run_ss_cold holds trials.txt and the figure lines of run.log from samples 1
# and 2 of the calibration bench at ss_cold, on the circuits of 763ab87.
test record-ss-cold {two samples of the bench, one whose reset states follow its offsets} -body {
  set text [record calibration_run_ss_cold]
  list [record_lines $text "| 1 | -0.093 |*"] [record_lines $text "| 2 | +0.237 |*"] \
    [record_lines $text "| 1 | 16 | +0.237 |*"] [record_lines $text "Over all*"] [record_lines $text "Own weights*"]
} -result {{{| 1 | -0.093 | 15 | 15 | +0 | +0.463 | 24.2 | not separable |}} {{| 2 | +0.237 | 15 | 16 | -1 | +1.006 | 24.1 | 0.227 |}} {{| 1 | 16 | +0.237 | -4.285 | -19.35 | 0 | +1.004 | no |}} {{Over all 10 trials the gain is 24.1 per mV and the weight 0.234, with 1.32 mV rms}} {{Own weights were found in 1 of 2 samples, from 0.227 to 0.227.}}}

test record-names-run {the record names its run and a commit} -body {
  set text [record calibration_run]
  regexp {run in \S+calibration_run, at commit [0-9a-f]+(-dirty)?,} $text
} -result 1

test record-no-trials {a sample without trials.txt fails} -body {
  refused [run_script calibration_codes.tcl [file join $cases calibration_run_no_trials] \
    [file join [temporaryDirectory] no_trials.txt]]
} -result 1

test record-no-run {a folder without samples fails} -body {
  refused [run_script calibration_codes.tcl [file join $cases no_such_run] \
    [file join [temporaryDirectory] no_run.txt]]
} -result 1

finish
