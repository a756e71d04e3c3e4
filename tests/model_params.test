source [file join [file dirname [info script]] common.tcl]
source [file join $scripts model_params.tcl]
source [file join $scripts model_agreement.tcl]

set pi [expr {acos(-1.0)}]

# Expected errors come back as their message, so a test can tell a refusal from a slip
proc refusal {body} {
  if {[catch {uplevel 1 $body} message]} { return refused }
  return accepted
}

# RECORDS
# Complex columns are written twice, as wrdata does. Each value is {re im}.
proc write_complex {name freqs columns} {
  set header " frequency"
  foreach {column values} $columns { append header " $column $column" }
  set lines [list $header]
  set row 0
  foreach f $freqs {
    set line [format " %.10e" $f]
    foreach {column values} $columns { append line [format " %.12e %.12e" {*}[lindex $values $row]] }
    lappend lines $line
    incr row
  }
  write_file $name [join $lines \n]\n
}

proc write_real {name scale xs columns} {
  set header " $scale"
  foreach {column values} $columns { append header " $column" }
  set lines [list $header]
  set row 0
  foreach x $xs {
    set line [format " %.12e" $x]
    foreach {column values} $columns { append line [format " %.12e" [lindex $values $row]] }
    lappend lines $line
    incr row
  }
  write_file $name [join $lines \n]\n
}

proc frequencies {{per_decade 40} {first 10.0} {last 1e9}} {
  set list {}
  set n [expr {int(round(log10($last / $first) * $per_decade))}]
  for {set k 0} {$k <= $n} {incr k} { lappend list [expr {$first * 10.0 ** (double($k) / $per_decade)}] }
  return $list
}

# A0/(1 + jf/fp)(1 + jf/f2)
proc gain_at {f a0 fp {f2 1e12}} {
  set first [loopgain::div [list $a0 0.0] [list 1.0 [expr {$f / $fp}]]]
  loopgain::div $first [list 1.0 [expr {$f / $f2}]]
}

set freqs [frequencies]

# TABLES
test wave-1 {interpolation between two points and at an end} -body {
  list [model_params::value_at {0 1 2} {0 10 40} 1.5] [model_params::value_at {0 1 2} {0 10 40} 2]
} -result {25.0 40}

test wave-2 {a point outside the table is refused} -body {
  refusal { model_params::value_at {0 1 2} {0 10 40} 2.5 }
} -result refused

test wave-3 {a garbled, backwards, complex, empty or missing table is refused} -body {
  list [refusal { model_params::read_wave [file join $cases model_params_garbled_wave.txt] time }] \
      [refusal { model_params::read_wave [write_file back.txt " time v\n 0 1\n 2 1\n 1 1\n"] time }] \
      [refusal { model_params::read_wave [write_file complex.txt " time v v\n 0 1 0\n 1 1 0\n"] time }] \
      [refusal { model_params::read_wave [write_file empty.txt ""] time }] \
      [refusal { model_params::read_wave [file join $cases no_such_file.txt] time }] \
      [refusal { model_params::read_wave [write_file scale.txt " frequency v\n 1 1\n 2 1\n"] time }]
} -result {refused refused refused refused refused refused}

# OTA FIGURES
# Single pole at 1 kHz, A0 = 3000: the gain-bandwidth is 3 MHz, so with Cc = 0.5 pF
# gm = 2 pi 3 MHz 0.5 pF = 9.42 uS.
set one_pole [write_complex one_pole.txt $freqs [list gain [lmap f $freqs { gain_at $f 3000.0 1e3 }]]]
set record [loopgain::read_record $one_pole]

test ota-1 {gm from the single-pole slope, within 1%} -body {
  set gm [model_params::gm_from_gain $record gain 0.5e-12 $one_pole]
  near $gm [expr {2.0 * $pi * 3e6 * 0.5e-12}] [expr {0.01 * 2.0 * $pi * 3e6 * 0.5e-12}]
} -result 1

test ota-2 {twice the gain-bandwidth reads twice the gm} -body {
  set doubled [write_complex doubled.txt $freqs [list gain [lmap f $freqs { gain_at $f 3000.0 2e3 }]]]
  set ratio [expr {[model_params::gm_from_gain [loopgain::read_record $doubled] gain 0.5e-12 $doubled]
                   / [model_params::gm_from_gain $record gain 0.5e-12 $one_pole]}]
  near $ratio 2.0 0.02
} -result 1

test ota-3 {the DC gain at the lowest frequency} -body {
  near [model_params::dc_gain $record gain $one_pole] 3000.0 1.0
} -result 1

test ota-4 {a gain still falling at the lowest frequency shows no DC gain} -body {
  set low_pole [write_complex low_pole.txt $freqs [list gain [lmap f $freqs { gain_at $f 3000.0 5.0 }]]]
  refusal { model_params::dc_gain [loopgain::read_record $low_pole] gain $low_pole }
} -result refused

test ota-5 {a second pole under the 30 dB point is not read as gm} -body {
  set two_pole [write_complex two_pole.txt $freqs [list gain [lmap f $freqs { gain_at $f 3000.0 1e3 3e4 }]]]
  refusal { model_params::gm_from_gain [loopgain::read_record $two_pole] gain 0.5e-12 $two_pole }
} -result refused

# CAPACITANCE
# i = j 2 pi f C v, C = 0.25 pF per side, v = 1
set cap_file [write_complex cap.txt $freqs [list i [lmap f $freqs { list 1e-9 [expr {2.0 * $pi * $f * 0.25e-12}] }] \
                                             v [lmap f $freqs { list 1.0 0.0 }]]]

test cap-1 {per-side capacitance from the current of a 1 V source} -body {
  near [model_params::capacitance [loopgain::read_record $cap_file] i v 1e6 $cap_file] 0.25e-12 1e-16
} -result 1

test cap-2 {a current of the wrong sign is refused} -body {
  set wrong [write_complex wrong.txt $freqs [list i [lmap f $freqs { list 0.0 [expr {-2.0 * $pi * $f * 0.25e-12}] }] \
                                               v [lmap f $freqs { list 1.0 0.0 }]]]
  refusal { model_params::capacitance [loopgain::read_record $wrong] i v 1e6 $wrong }
} -result refused

# SLEWING
# Up at 10 V/us from 0 to 0.5 V, then exponential to 0.6 V; down at 20 V/us.
proc step_wave {name up down} {
  set times {}
  set values {}
  for {set k 0} {$k <= 2400} {incr k} {
    set t [expr {$k * 1e-9}]
    if {$t <= 100e-9} {
      set v 0.0
    } elseif {$t <= 1.1e-6} {
      set ramp [expr {$up * ($t - 100e-9)}]
      set v [expr {$ramp < 0.5 ? $ramp : 0.6 - 0.1 * exp(-($ramp - 0.5) / (0.1))}]
    } else {
      set ramp [expr {$down * ($t - 1.1e-6)}]
      set v [expr {$ramp < 0.5 ? 0.6 - $ramp : 0.1 * exp(-($ramp - 0.5) / 0.1)}]
    }
    lappend times $t
    lappend values $v
  }
  write_real $name time $times [list vout $values]
}
set step_file [step_wave step.txt 10e6 20e6]
set step [model_params::read_wave $step_file time]

test slew-1 {rising and falling slew rates, unequal, each in its own window} -body {
  list [near [model_params::slew_rate $step vout 100e-9 100e-9 $step_file] 10e6 0.1e6] \
      [near [model_params::slew_rate $step vout 1.1e-6 100e-9 $step_file] 20e6 0.2e6]
} -result {1 1}

test slew-2 {a step too small to slew is refused} -body {
  set flat [write_real flat.txt time {0 1e-7 2e-7 3e-7} [list vout {0 0.01 0.02 0.02}]]
  refusal { model_params::slew_rate [model_params::read_wave $flat time] vout 0 2e-7 $flat }
} -result refused

# NOISE
test noise-1 {white density integrated over a band} -body {
  near [model_params::integrate_power {0 1e6 2e6} {1e-8 1e-8 1e-8} 0 1e6] 1e-10 1e-16
} -result 1

test noise-2 {band edges between points are interpolated} -body {
  near [model_params::integrate_power {0 1e6} {1e-8 1e-8} 2.5e5 7.5e5] 5e-11 1e-16
} -result 1

# Output white level 2e-8 V/rtHz with a pole at 10 MHz and 1/f below 10 kHz, input
# referred by a ratio of 1.25 in band. The thermal part is 2e-8 sqrt(pi/2 10 MHz)/1.25,
# and the flicker of the input, 1.6e-8 sqrt(1e4 ln(1e4/10)) over 10 Hz to 10 kHz.
proc noise_record {name} {
  set freqs [frequencies 40 10.0 1e10]
  set output {}
  set input {}
  foreach f $freqs {
    set flicker [expr {1.0 + 1e4 / $f}]
    lappend output [list [expr {2e-8 * sqrt($flicker) / hypot(1.0, $f / 1e7)}] 0.0]
    lappend input [list [expr {1.6e-8 * sqrt($flicker)}] 0.0]
  }
  write_complex $name $freqs [list output $output input $input]
}

test noise-3 {thermal and flicker parts of the OTA noise} -body {
  set file_name [noise_record ota_noise.txt]
  lassign [model_params::ota_noise [loopgain::read_record $file_name] $file_name] thermal flicker
  set expected_thermal [expr {2e-8 * sqrt($pi / 2.0 * 1e7) / 1.25}]
  set expected_flicker [expr {1.6e-8 * sqrt(1e4 * log(1e3))}]
  list [near $thermal $expected_thermal [expr {0.03 * $expected_thermal}]] \
      [near $flicker $expected_flicker [expr {0.03 * $expected_flicker}]]
} -result {1 1}

test noise-4 {a negative density is refused} -body {
  set bad [write_complex bad_noise.txt {1 10 100} [list across {{1e-8 0} {-1e-8 0} {1e-8 0}}]]
  refusal { model_params::total_noise [loopgain::read_record $bad] across $bad }
} -result refused

# OUTPUT SWING
# A gain of 1000/(1 + (v/scale)^8) has fallen 20 dB, to 100, at v = scale 9^(1/8),
# 1.0529 V for a scale of 0.8 and 0.9213 V for 0.7. The walk steps by 10 mV.
proc swing_record {name positive_scale negative_scale {last 1.4}} {
  set lines {"direction output_v gain"}
  foreach direction {1 -1} scale [list $positive_scale $negative_scale] {
    for {set k 0} {$k * 0.01 <= $last} {incr k} {
      set v [expr {$k * 0.01}]
      lappend lines [format "%d %.6f %.6f" $direction [expr {$direction * $v}] [expr {1000.0 / (1.0 + ($v / $scale) ** 8)}]]
    }
  }
  write_file $name [join $lines \n]\n
}

test swing-1 {the output where the gain has fallen 20 dB, the smaller direction, in either order} -body {
  set first [swing_record swing_a.txt 0.8 0.7]
  set second [swing_record swing_b.txt 0.7 0.8]
  set expected [expr {0.7 * 9.0 ** 0.125}]
  list [near [model_params::output_swing [model_params::swing_points $first] 20.0 $first] $expected 0.002] \
      [near [model_params::output_swing [model_params::swing_points $second] 20.0 $second] $expected 0.002] \
      [near [model_params::output_swing [model_params::swing_points $first] 6.0 $first] [expr {0.7 * (10.0 ** 0.3 - 1.0) ** 0.125}] 0.002]
} -result {1 1 1}

test swing-2 {a sweep too short, one direction only, a garbled, backwards or missing record is refused} -body {
  set short [swing_record short_swing.txt 0.8 0.7 0.9]
  set one [write_file one_way.txt "direction output_v gain\n1 0 1000\n1 0.5 900\n1 1.0 10\n"]
  set garbled [write_file garbled_swing.txt "direction output_v gain\n1 0 1000\n1 0.5x 900\n1 1.0 10\n-1 0 1000\n-1 -1 5\n"]
  set backwards [write_file backwards_swing.txt "direction output_v gain\n1 0 1000\n1 0.5 900\n1 0.4 10\n-1 0 1000\n-1 -0.5 900\n-1 -1 5\n"]
  lmap file [list $short $one $garbled $backwards [file join $cases no_such_swing.txt]] {
    refusal { model_params::output_swing [model_params::swing_points $file] 20.0 $file }
  }
} -result {refused refused refused refused refused}

# PARAMETER FILE
set complete [dict create]
foreach name $model_params::required { dict set complete $name 1e-12 }

test file-1 {every required name is written, with the comment lines first} -body {
  set file_name [file join [temporaryDirectory] params.txt]
  model_params::write_parameters $file_name [dict merge $complete {corner tt}] {{made here}}
  set lines [split [string trim [values::read_text $file_name]] \n]
  list [lindex $lines 0] [llength $lines] [lindex $lines end]
} -result [list {# made here} [expr {[llength $model_params::required] + 2}] {corner = tt}]

test file-2 {a missing name, an unknown name or a NaN is refused} -body {
  set file_name [file join [temporaryDirectory] params.txt]
  list [refusal { model_params::write_parameters $file_name [dict remove $complete ota1_gm] }] \
      [refusal { model_params::write_parameters $file_name [dict merge $complete {ota3_gm 1}] }] \
      [refusal { model_params::write_parameters $file_name [dict merge $complete {ota1_gm NaN}] }]
} -result {refused refused refused}

# PROVENANCE
test provenance-1 {a record names the commit of the work tree, and refuses a folder outside one} -body {
  set outside [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] outside_git_[pid]]
  file mkdir $outside
  set result [list [regexp {^[0-9a-f]{7}( with uncommitted changes to .+)?$} [provenance::commit [file join $here ..]]] \
                  [refusal { provenance::commit $outside }]]
  file delete -force $outside
  return $result
} -result {1 refused}

# DECKS
test deck-1 {error lines of an ngspice log are found, a printed figure named error is not} -body {
  list [llength [model_params::log_errors "Error: RHS invalid\nerror_count = 0\nTimestep too small; time = 1e-9\nwidth = 1"]] \
      [llength [model_params::log_errors "Circuit: x\nwidth = 1"]]
} -result {2 0}

test deck-2 {an inner net of a flattened cell takes its extracted name} -body {
  model_params::flat_names "b v = v(xint.xota.vcmb) + v(xk1.xint.lpp)" "X1 xota_vcmb lpp VSS nmos"
} -result {{b v = v(xint.xota_vcmb) + v(xk1.xint.lpp)}}

# AGREEMENT
# A transistor record of 6 cycles: CLK rises at tcyc/2 + k tcyc, the reset falls
# 2 ns after the edge of cycle 2, vin is the time in us, DOUT is high in odd cycles
# and int1 is the time in us, plus 2 V within 10 ns of the end of phase 1 and 1 V
# within 10 ns of the end of phase 2.
set tcyc 390.625e-9
proc agreement_wave {name release} {
  set times {}
  set columns [dict create vin {} dout {} int1 {} rst {}]
  for {set k 0} {$k <= 2400} {incr k} {
    set t [expr {$k * 1e-9}]
    set cycle [expr {int(floor(($t - $::tcyc / 2.0) / $::tcyc))}]
    set since [expr {$t - ($::tcyc / 2.0 + $cycle * $::tcyc)}]
    set offset [expr {abs($since - $::tcyc / 2.0) < 10e-9 ? 2.0 : ($since < 10e-9 || $since > $::tcyc - 10e-9 ? 1.0 : 0.0)}]
    lappend times $t
    dict lappend columns vin [expr {$t * 1e6}]
    dict lappend columns dout [expr {$cycle % 2 ? 1.2 : 0.0}]
    dict lappend columns int1 [expr {$t * 1e6 + $offset}]
    dict lappend columns rst [expr {$t < $release ? 1.2 : 0.0}]
  }
  write_real $name time $times $columns
}
set agreement_file [agreement_wave agreement.txt [expr {$tcyc / 2.0 + 2 * $tcyc + 2e-9}]]
set agreement [model_params::read_wave $agreement_file time]

test agree-1 {the release cycle is the one whose edge the reset follows} -body {
  model_agreement::release_cycle $agreement 0.6 $agreement_file
} -result 2

test agree-2 {a reset that never falls, or falls mid-cycle, is refused} -body {
  set never [agreement_wave never.txt 1.0]
  set late [agreement_wave late.txt [expr {$tcyc / 2.0 + 2 * $tcyc + 150e-9}]]
  list [refusal { model_agreement::release_cycle [model_params::read_wave $never time] 0.6 $never }] \
      [refusal { model_agreement::release_cycle [model_params::read_wave $late time] 0.6 $late }]
} -result {refused refused}

test agree-3 {rows from the release on: input and phase-1 state at the end of phase 1, bit, phase-2 state} -body {
  set rows [model_agreement::cycle_rows $agreement 2 0.6 $agreement_file]
  set first [lindex $rows 0]
  set phase1_end [expr {($tcyc / 2.0 + 2 * $tcyc + $tcyc / 2.0) * 1e6}]
  set phase2_end [expr {($tcyc / 2.0 + 3 * $tcyc) * 1e6}]
  list [llength $rows] [near [lindex $first 0] $phase1_end 1e-6] [lindex $first 1] \
      [lindex [lindex $rows 1] 1] [near [lindex $first 2] [expr {$phase2_end + 1.0}] 1e-6] \
      [near [lindex $first 3] [expr {$phase1_end + 2.0}] 1e-6]
} -result {3 1 0 1 1 1}

test agree-4 {rms over the chosen cycles, and a shift of one cycle} -body {
  set transistor {{0 0 1.0 2.0} {0 1 1.5 2.5} {0 0 2.0 3.0}}
  set model {{1.0 2.0} {1.5 2.5} {2.0 3.0}}
  set shifted {{9.0 9.0} {0.5 1.5} {1.0 2.0}}
  list [model_agreement::errors $transistor $model 0 3] \
      [model_agreement::errors $transistor $shifted 0 2 1] \
      [refusal { model_agreement::errors $transistor $model 1 3 }]
} -result {{0.0 0.0} {0.5 0.5} refused}

test agree-5 {a model file that is short, garbled or out of order is refused} -body {
  list [refusal { model_agreement::read_model [write_file short.txt "0 1 2\n1 1 2\n"] 3 }] \
      [refusal { model_agreement::read_model [file join $cases model_params_garbled_model.txt] 3 }] \
      [refusal { model_agreement::read_model [write_file order.txt "0 1 2\n2 1 2\n1 1 2\n"] 3 }]
} -result {refused refused refused}

finish
