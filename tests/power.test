source [file join [file dirname [info script]] common.tcl]
source [file join $scripts power.tcl]

# KNOWN ANSWER
# 150 uW supply, 20 uW references, 3 uW VCM and 6 uW bias are 0.179 mW.
set meas_lines {
  {supply_avg          =  1.500000e-04 from=  6.250000e-06 to=  1.875000e-05}
  {refs_avg            =  2.000000e-05 from=  6.250000e-06 to=  1.875000e-05}
  {vcm_avg             =  3.000000e-06 from=  6.250000e-06 to=  1.875000e-05}
  {bias_avg            =  6.000000e-06 from=  6.250000e-06 to=  1.875000e-05}
}

test power-1 {sum of the four sources in mW} -body {
  set values [figures [run_script power.tcl [write_file power.log [join $meas_lines \n]\n]]]
  list [dict get $values total_mw] [dict get $values supply_mw] [dict get $values refs_mw] \
      [dict get $values vcm_mw] [dict get $values bias_mw]
} -result {0.17900 0.15 0.02 0.003 0.006}

test power-2 {a source that returns power reads negative} -body {
  format %.6f [power::total_mw {1.5e-4 -2.0e-5 0.0 0.0}]
} -result 0.130000

# REFUSED INPUTS
test refuse-1 {missing and empty logs} -body {
  list [refused [run_script power.tcl [file join $cases no_such_file.txt]]] \
      [refused [run_script power.tcl [file join $cases values_empty.txt]]]
} -result {1 1}

test refuse-2 {a source missing} -body {
  refused [run_script power.tcl [write_file three.log [join [lrange $meas_lines 0 2] \n]\n]]
} -result 1

test refuse-3 {a failed or garbled average} -body {
  set failed [lreplace $meas_lines 2 2 {vcm_avg = failed}]
  set garbled [lreplace $meas_lines 3 3 {bias_avg = 6.0e-O6}]
  list [refused [run_script power.tcl [write_file failed.log [join $failed \n]\n]]] \
      [refused [run_script power.tcl [write_file garbled.log [join $garbled \n]\n]]]
} -result {1 1}

test refuse-4 {an average printed twice} -body {
  refused [run_script power.tcl [write_file twice.log [join [concat $meas_lines [lrange $meas_lines 0 0]] \n]\n]]
} -result 1

finish
