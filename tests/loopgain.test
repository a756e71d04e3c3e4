source [file join [file dirname [info script]] common.tcl]
source [file join $scripts loopgain.tcl]

set pi [expr {acos(-1.0)}]
set degree [expr {180.0 / $pi}]

# COMPLEX HELPERS
# Kept apart from the script's own, so a slip there cannot cancel here.
proc c_mul {a b} {
  lassign $a ar ai
  lassign $b br bi
  list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c_div {a b} {
  lassign $a ar ai
  lassign $b br bi
  set d [expr {$br * $br + $bi * $bi}]
  list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc c_add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c_polar {magnitude degrees} {
  set r [expr {$degrees / $::degree}]
  list [expr {$magnitude * cos($r)}] [expr {$magnitude * sin($r)}]
}

# First-order factors in jf: (1 + jf/fz) and 1/(1 + jf/fp); a negative corner is
# a right-half-plane one.
proc zero {f corner} { list 1.0 [expr {$f / $corner}] }
proc pole {f corner} { c_div {1.0 0.0} [zero $f $corner] }

proc frequencies {{per_decade 40} {first 10.0} {last 1e9}} {
  set list {}
  set n [expr {int(round(log10($last / $first) * $per_decade))}]
  for {set k 0} {$k <= $n} {incr k} {
    lappend list [expr {$first * 10.0 ** (double($k) / $per_decade)}]
  }
  return $list
}

# RECORDS
# A loop gain T is written as the two injections would see it. The forward side
# is 1 pF (an OTA input) and the return side 10 kohm, with the open-circuit
# return gain a = T (1 + r), r = Zr/Zf. A 1 V series source then gives
# vfwd = 1/(1 + a + r) and vret = vfwd - 1, and a 1 A shunt source splits into
# ifwd = V/Zf and iret = 1 - ifwd with V = 1/(1/Zf + (1 + a)/Zr). Tv alone
# differs from T by up to 60% near 10 MHz, so the combination is needed.
proc write_record {name freqs loop {extra {}}} {
  set file_name [file join [temporaryDirectory] $name]
  set channel [open $file_name w]
  set header " frequency vfwd vfwd vret vret ifwd ifwd iret iret"
  foreach {column values} $extra { append header " $column $column" }
  puts $channel $header
  set row 0
  foreach f $freqs t $loop {
    set zf [c_div {1.0 0.0} [list 0.0 [expr {2.0 * $::pi * $f * 1e-12}]]]
    set zr {1e4 0.0}
    set r [c_div $zr $zf]
    set a [c_mul $t [c_add {1.0 0.0} $r]]
    set vfwd [c_div {1.0 0.0} [c_add [c_add {1.0 0.0} $a] $r]]
    set vret [c_add $vfwd {-1.0 0.0}]
    set v [c_div {1.0 0.0} [c_add [c_div {1.0 0.0} $zf] [c_div [c_add {1.0 0.0} $a] $zr]]]
    set ifwd [c_div $v $zf]
    set iret [c_add {1.0 0.0} [c_mul {-1.0 0.0} $ifwd]]
    set line [format " %.10e" $f]
    foreach value [list $vfwd $vret $ifwd $iret] {
      append line [format " %.12e %.12e" {*}$value]
    }
    foreach {column values} $extra {
      append line [format " %.12e %.12e" {*}[lindex $values $row]]
    }
    puts $channel $line
    incr row
  }
  close $channel
  return $file_name
}

# The crossover of an analytic loop, by bisection on log f
proc crossover {magnitude low high} {
  for {set k 0} {$k < 200} {incr k} {
    set mid [expr {sqrt($low * $high)}]
    if {[$magnitude $mid] > 1.0} { set low $mid } else { set high $mid }
  }
  expr {sqrt($low * $high)}
}

proc margin_figures {file_name args} {
  figures [run_script loopgain.tcl $file_name -margin pm -unity fu -crossings n -turns turns {*}$args]
}

# TWO-POLE LOOP
# T = A0/((1 + jf/f1)(1 + jf/f2)), A0 = 1000, f1 = 10 kHz, f2 = 10 MHz.
proc two_pole {f} { c_mul [c_mul {1000.0 0.0} [pole $f 1e4]] [pole $f 1e7] }
proc two_pole_magnitude {f} { expr {1000.0 / hypot(1.0, $f / 1e4) / hypot(1.0, $f / 1e7)} }
set two_pole_fc [crossover two_pole_magnitude 1e4 1e9]
set two_pole_pm [expr {180.0 - $degree * (atan($two_pole_fc / 1e4) + atan($two_pole_fc / 1e7))}]
set freqs [frequencies]
set two_pole_file [write_record two_pole.txt $freqs [lmap f $freqs { two_pole $f }]]

test two-pole-1 {margin and crossover of a two-pole loop} -body {
  set values [margin_figures $two_pole_file]
  list [near [dict get $values pm] $two_pole_pm 0.1] \
      [near [dict get $values fu] [expr {$two_pole_fc / 1e6}] [expr {0.002 * $two_pole_fc / 1e6}]] \
      [dict get $values n] [dict get $values turns]
} -result {1 1 1 0}

test two-pole-2 {the analytic answer itself, about 52 degrees at 7.9 MHz} -body {
  list [format %.1f $two_pole_pm] [format %.2f [expr {$two_pole_fc / 1e6}]]
} -result {51.9 7.86}

test two-pole-3 {twice the gain reads a smaller margin} -body {
  set doubled [write_record doubled.txt $freqs [lmap f $freqs { c_mul {2.0 0.0} [two_pole $f] }]]
  set values [margin_figures $doubled]
  expr {[dict get $values pm] < $two_pole_pm - 5.0}
} -result 1

test two-pole-4 {the voltage injection alone is not taken for the loop} -body {
  set tv_only [write_record tv_only.txt $freqs [lmap f $freqs {
    set zf [c_div {1.0 0.0} [list 0.0 [expr {2.0 * $pi * $f * 1e-12}]]]
    set r [c_div {1e4 0.0} $zf]
    c_div [two_pole $f] [c_add {1.0 0.0} $r]
  }]]
  set values [margin_figures $tv_only]
  expr {abs([dict get $values pm] - $two_pole_pm) > 1.0}
} -result 1

test two-pole-5 {a loop of the wrong sign is refused} -body {
  refused [run_script loopgain.tcl \
      [write_record negative.txt $freqs [lmap f $freqs { c_mul {-1.0 0.0} [two_pole $f] }]] -margin pm]
} -result 1

test two-pole-6 {core procedures give the same answer} -body {
  set record [loopgain::read_record $two_pole_file]
  lassign [loopgain::margin [dict get $record frequency] [loopgain::loop_gain $record x]] pm f
  near $pm $two_pole_pm 0.1
} -result 1

# PHASE WRAPS
# Three poles at 1 MHz: the phase passes -180 above unity and the margin is
# negative. The principal phase at the crossover is +127 degrees.
proc three_pole {f} { c_mul [c_mul [c_mul {100.0 0.0} [pole $f 1e6]] [pole $f 1e6]] [pole $f 1e6] }
proc three_pole_magnitude {f} { expr {100.0 / hypot(1.0, $f / 1e6) ** 3} }
set three_pole_fc [crossover three_pole_magnitude 1e5 1e9]
set three_pole_pm [expr {180.0 - 3.0 * $degree * atan($three_pole_fc / 1e6)}]

test wrap-1 {lag past -180 degrees at the crossover reads negative} -body {
  set values [margin_figures [write_record three_pole.txt $freqs [lmap f $freqs { three_pole $f }]]]
  list [near [dict get $values pm] $three_pole_pm 0.1] [format %.0f $three_pole_pm] [dict get $values turns]
} -result {1 -53 -1}

# Three poles at 100 Hz and two zeros at 10 kHz: the phase dips below -180 above
# unity and comes back, a conditionally stable loop with a large margin.
proc dip {f} {
  set t [list 1e8 0.0]
  foreach corner {100 100 100} { set t [c_mul $t [pole $f $corner]] }
  foreach corner {1e4 1e4} { set t [c_mul $t [zero $f $corner]] }
  c_mul $t [pole $f 1e8]
}
proc dip_magnitude {f} {
  expr {1e8 / hypot(1.0, $f / 100.0) ** 3 * hypot(1.0, $f / 1e4) ** 2 / hypot(1.0, $f / 1e8)}
}
set dip_fc [crossover dip_magnitude 1e5 1e9]
set dip_pm [expr {180.0 + $degree * (-3.0 * atan($dip_fc / 100.0) + 2.0 * atan($dip_fc / 1e4) - atan($dip_fc / 1e8))}]

test wrap-2 {a phase dip through -180 above unity that comes back} -body {
  set values [margin_figures [write_record dip.txt $freqs [lmap f $freqs { dip $f }]]]
  list [near [dict get $values pm] $dip_pm 0.1] [format %.0f $dip_pm] [dict get $values turns]
} -result {1 88 0}

# A right-half-plane pole pair at 10 kHz, a zero at 100 kHz and a pole at
# 10 MHz. The phase rises through +180 degrees while the gain falls, as in the
# CMFB record of ota1 at ss_cold. The closed loop needs that encirclement, so
# the margin is read from -180 after one turn.
proc rhp_pair {f} {
  set t [c_mul [c_mul {1e4 0.0} [pole $f -1e4]] [pole $f -1e4]]
  c_mul [c_mul $t [zero $f 1e5]] [pole $f 1e7]
}
proc rhp_pair_magnitude {f} {
  expr {1e4 / (1.0 + ($f / 1e4) ** 2) * hypot(1.0, $f / 1e5) / hypot(1.0, $f / 1e7)}
}
set rhp_fc [crossover rhp_pair_magnitude 1e5 1e9]
set rhp_pm [expr {180.0 + $degree * (2.0 * atan($rhp_fc / 1e4) + atan($rhp_fc / 1e5) - atan($rhp_fc / 1e7)) - 360.0}]

test wrap-3 {a phase that rises through +180 with the gain falling} -body {
  set values [margin_figures [write_record rhp_pair.txt $freqs [lmap f $freqs { rhp_pair $f }]]]
  list [near [dict get $values pm] $rhp_pm 0.1] [format %.0f $rhp_pm] [dict get $values turns]
} -result {1 51 1}

test wrap-4 {a phase lead through +180 with the gain rising is refused} -body {
  set lead [lmap f $freqs {
    set t {10.0 0.0}
    foreach corner {1e3 1e3 1e3} { set t [c_mul $t [zero $f $corner]] }
    foreach corner {1e5 1e5 1e5 1e5} { set t [c_mul $t [pole $f $corner]] }
    set t
  }]
  refused [run_script loopgain.tcl [write_record lead.txt $freqs $lead] -margin pm]
} -result 1

test wrap-5 {a phase on -180 at the first point is taken as +180} -body {
  loopgain::unwrap [list {-1.0 -0.0} {-1.0 -0.1} {-1.0 0.1}]
} -result [list 180.0 [expr {180.0 + $degree * atan(0.1)}] [expr {180.0 - $degree * atan(0.1)}]]

# SEVERAL CROSSINGS
# Magnitude and phase linear in log f between nodes. The magnitude runs from
# 40 dB at 10 Hz to -4 dB at 1 MHz, up to +4 dB at 3.16 MHz, down to -4 dB at
# 31.6 MHz and -40 dB at 1 GHz, with unity crossings at 10^5.545, 10^6.25 and
# 10^7 Hz. The phase starts at 0 and bends at 100 kHz.
proc piecewise {x nodes} {
  foreach {x0 y0} [lrange $nodes 0 end-2] {x1 y1} [lrange $nodes 2 end] {
    if {$x1 eq {}} break
    if {$x <= $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
  }
  lindex $nodes end
}

proc shaped {freqs phase_nodes} {
  lmap f $freqs {
    set x [expr {log10($f)}]
    set db [piecewise $x {1.0 40.0 6.0 -4.0 6.5 4.0 7.5 -4.0 9.0 -40.0}]
    c_polar [expr {10.0 ** ($db / 20.0)}] [piecewise $x $phase_nodes]
  }
}
set first_crossing [expr {1.0 + 5.0 * 40.0 / 44.0}]

test crossings-1 {worst margin at the last of three crossings} -body {
  set values [margin_figures [write_record late_worst.txt $freqs [shaped $freqs {1.0 0.0 5.0 -100.0 9.0 -160.0}]]]
  list [dict get $values n] [near [dict get $values pm] 50.0 2e-3] [near [dict get $values fu] 10.0 1e-4]
} -result {3 1 1}

test crossings-2 {worst margin at the first of three crossings} -body {
  set values [margin_figures [write_record early_worst.txt $freqs [shaped $freqs {1.0 0.0 5.0 -160.0 9.0 -100.0}]]]
  list [dict get $values n] \
      [near [dict get $values pm] [expr {20.0 + 15.0 * ($first_crossing - 5.0)}] 2e-3] \
      [near [dict get $values fu] [expr {10.0 ** $first_crossing / 1e6}] 1e-4]
} -result {3 1 1}

# NO CROSSOVER
test none-1 {a loop below unity everywhere is refused} -body {
  refused [run_script loopgain.tcl \
      [write_record low.txt $freqs [lmap f $freqs { c_mul {0.5 0.0} [pole $f 1e4] }]] -margin pm]
} -result 1

test none-2 {a loop still above unity at the end is refused} -body {
  refused [run_script loopgain.tcl \
      [write_record high.txt $freqs [lmap f $freqs { c_mul {1e9 0.0} [pole $f 1e4] }]] -margin pm]
} -result 1

# DC GAIN
set gain_values [lmap f $freqs { c_mul {2000.0 0.0} [pole $f 1e4] }]
set with_gain [write_record with_gain.txt $freqs [lmap f $freqs { two_pole $f }] [list gain $gain_values]]

test gain-1 {gain at the first point in dB} -body {
  set values [figures [run_script loopgain.tcl $with_gain -gain gain a0 -margin pm]]
  list [dict get $values a0] [near [dict get $values pm] $two_pole_pm 0.1]
} -result {66.021 1}

test gain-2 {a gain record that is not flat at its start is refused} -body {
  set late [frequencies 40 1e4 1e9]
  refused [run_script loopgain.tcl [write_record late.txt $late [lmap f $late { two_pole $f }] \
      [list gain [lmap f $late { c_mul {2000.0 0.0} [pole $f 1e4] }]]] -gain gain a0]
} -result 1

test gain-3 {an absent gain vector is refused} -body {
  refused [run_script loopgain.tcl $two_pole_file -gain gain a0]
} -result 1

# RECORDS FROM THE BENCHES
# Cut from ota1_cm_loop at ss_cold: the phase rises through +180 degrees near
# 70 kHz and the margin is 71.2 degrees, one turn from the unwrapped value.
test bench-1 {ota1 CMFB record at ss_cold} -body {
  set values [margin_figures [file join $cases loopgain_ota1_cm_ss_cold.txt]]
  list [format %.1f [dict get $values pm]] [dict get $values turns] [dict get $values n]
} -result {71.2 1 1}

# REFUSED INPUTS
test refuse-1 {missing file} -body {
  refused [run_script loopgain.tcl [file join $cases no_such_file.txt] -margin pm]
} -result 1

test refuse-2 {empty file} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_empty.txt] -margin pm]
} -result 1

test refuse-3 {names but no rows} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_header_only.txt] -margin pm]
} -result 1

test refuse-4 {garbled number} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_garbled.txt] -margin pm]
} -result 1

test refuse-5 {nan in a row} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_nan.txt] -margin pm]
} -result 1

test refuse-6 {row with a field missing} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_short_row.txt] -margin pm]
} -result 1

test refuse-7 {no frequency column} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_no_header.txt] -margin pm]
} -result 1

test refuse-8 {frequency going backwards} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_backwards.txt] -margin pm]
} -result 1

test refuse-9 {a current record missing} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_no_iret.txt] -margin pm]
} -result 1

test refuse-10 {zero forward voltage} -body {
  refused [run_script loopgain.tcl [file join $cases loopgain_zero_vfwd.txt] -margin pm]
} -result 1

test refuse-11 {unknown option, option without a value, nothing asked} -body {
  list [refused [run_script loopgain.tcl $two_pole_file -phase pm]] \
      [refused [run_script loopgain.tcl $two_pole_file -margin]] \
      [refused [run_script loopgain.tcl $two_pole_file]] \
      [refused [run_script loopgain.tcl]]
} -result {1 1 1 1}

finish
