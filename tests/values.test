source [file join [file dirname [info script]] common.tcl]
source [file join $scripts values.tcl]

# NUMBERS
test number-1 {plain decimals pass} -body {
  lmap value {1 -2.5 +.5 3. 1e-3 -7.121138e+01 0.0} { values::is_number $value }
} -result {1 1 1 1 1 1 1}

test number-2 {NaN, Inf, hex and garbled words fail} -body {
  lmap value {nan NaN inf -Inf 0x10 1.2.3 1e 12a {} - . 1,2} { values::is_number $value }
} -result {0 0 0 0 0 0 0 0 0 0 0 0}

# LOG LINES
# As print, echo and meas write them in an ngspice log
set log [write_file values_log.txt [join {
  {Note: No compatibility mode selected!}
  {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}
  {f2                  =  1.502464e+07}
  {supply_avg          =  1.811900e-04 from=  6.250000e-06 to=  1.875000e-05}
  {v_a = -3.1288e-02}
  {v_a = 3.1280e-02}
  {Dc_Gain_dB = 71.2114}
  {broken = failed}
  {  indented = 2.5}
} \n]\n]

test log-1 {first word after the sign, names in lower case} -body {
  set found [values::read_log $log]
  list [values::one $found f2] [values::one $found supply_avg] [values::one $found dc_gain_db] \
      [values::one $found indented]
} -result {15024640.0 0.00018119 71.2114 2.5}

test log-2 {every value of a repeated name, in order} -body {
  values::all [values::read_log $log] v_a 2
} -result {-0.031288 0.03128}

test log-3 {a repeated name read as one is refused} -body {
  values::one [values::read_log $log] v_a
} -returnCodes error -match glob -result {*printed 2 times*}

test log-4 {a failed value is refused} -body {
  values::one [values::read_log $log] broken
} -returnCodes error -match glob -result {*not a number*}

test log-5 {an absent name is refused} -body {
  values::one [values::read_log $log] v_b
} -returnCodes error -match glob -result {no value 'v_b'*}

test log-6 {missing, empty and blank files are refused} -body {
  list [catch {values::read_log [file join $cases no_such_file.txt]}] \
      [catch {values::read_log [file join $cases values_empty.txt]}] \
      [catch {values::read_log [file join $cases values_blank.txt]}]
} -result {1 1 1}

finish
