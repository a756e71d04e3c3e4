source [file join [file dirname [info script]] common.tcl]
source [file join $scripts offset.tcl]

# DRIFT TO OFFSET
# 20 mV of drift over 16 cycles at a1 = 0.25 is 5 mV at the input.
test drift-1 {rising drift reads positive} -body {
  format %.6f [offset::drift_mv 0.010 0.030]
} -result 5.000000

test drift-2 {falling drift reads negative} -body {
  format %.6f [offset::drift_mv 0.030 0.010]
} -result -5.000000

test drift-3 {from a log, signed and magnitude} -body {
  set log [write_file drift.log "v_res_a             =  1.000000e-02\nv_res_b             =  -2.000000e-02\n"]
  figures [run_script offset.tcl $log v_res_a v_res_b residual_signed_mv residual_offset_mv]
} -result {residual_signed_mv -7.5000 residual_offset_mv 7.5000}

# SMALLER OF TWO
test range-1 {smaller magnitude, negative second} -body {
  list [offset::range_mv 26.4 -21.6] [offset::range_mv -21.6 26.4]
} -result {21.6 21.6}

test range-2 {smaller magnitude, negative first} -body {
  list [offset::range_mv -30.0 5.0] [offset::range_mv 5.0 -30.0]
} -result {5.0 5.0}

# TRIM RANGE FROM THE DECK
# Code 0 drifts by +105 mV (+26.25 mV), code 31 by -87 mV (-21.75 mV).
proc trim_log {name order} {
  set runs [dict create \
      0 "trim_code = 0\nv_a                 =  -3.000000e-02\nv_b                 =  7.500000e-02\n" \
      31 "trim_code = 31\nv_a                 =  3.000000e-02\nv_b                 =  -5.700000e-02\n"]
  set text "Note: a log\n"
  foreach code $order { append text [dict get $runs $code] }
  write_file $name $text
}

test trim-1 {offsets and range, code 0 first} -body {
  figures [run_script trim_range.tcl [trim_log trim_0_31.log {0 31}]]
} -result {offset_code0_mv 26.2500 offset_code31_mv -21.7500 range_mv 21.7500}

test trim-2 {the same with code 31 first} -body {
  figures [run_script trim_range.tcl [trim_log trim_31_0.log {31 0}]]
} -result {offset_code0_mv 26.2500 offset_code31_mv -21.7500 range_mv 21.7500}

# REFUSED INPUTS
test refuse-1 {missing and empty logs} -body {
  list [refused [run_script trim_range.tcl [file join $cases no_such_file.txt]]] \
      [refused [run_script trim_range.tcl [file join $cases values_empty.txt]]] \
      [refused [run_script offset.tcl [file join $cases no_such_file.txt] a b c d]]
} -result {1 1 1}

test refuse-2 {a drift reading missing} -body {
  set log [write_file no_vb.log "trim_code = 0\nv_a = 0.01\ntrim_code = 31\nv_a = 0.02\nv_b = 0.03\n"]
  refused [run_script trim_range.tcl $log]
} -result 1

test refuse-3 {a garbled or failed reading} -body {
  set garbled [write_file garbled.log "trim_code = 0\nv_a = 0.0l\nv_b = 0.03\ntrim_code = 31\nv_a = 0.02\nv_b = 0.03\n"]
  set failed [write_file failed.log "trim_code = 0\nv_a = failed\nv_b = 0.03\ntrim_code = 31\nv_a = 0.02\nv_b = 0.03\n"]
  list [refused [run_script trim_range.tcl $garbled]] [refused [run_script trim_range.tcl $failed]]
} -result {1 1}

test refuse-4 {three runs, or two at one code} -body {
  set three [write_file three.log [string repeat "trim_code = 0\nv_a = 0.01\nv_b = 0.03\n" 3]]
  set same [write_file same.log [string repeat "trim_code = 0\nv_a = 0.01\nv_b = 0.03\n" 2]]
  set other [write_file other.log "trim_code = 0\nv_a = 0.01\nv_b = 0.03\ntrim_code = 16\nv_a = 0.01\nv_b = 0.03\n"]
  list [refused [run_script trim_range.tcl $three]] [refused [run_script trim_range.tcl $same]] \
      [refused [run_script trim_range.tcl $other]]
} -result {1 1 1}

test refuse-5 {offset.tcl with a name absent or repeated, and a wrong argument count} -body {
  set log [write_file repeated.log "v_a = 0.01\nv_a = 0.02\nv_b = 0.03\n"]
  list [refused [run_script offset.tcl $log v_a v_b s m]] [refused [run_script offset.tcl $log v_b v_c s m]] \
      [refused [run_script offset.tcl $log v_a v_b s]]
} -result {1 1 1}

finish
