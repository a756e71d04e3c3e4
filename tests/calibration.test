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

finish
