source [file join [file dirname [info script]] common.tcl]
source [file join $scripts sndr.tcl]
source [file join $scripts sndr_levels.tcl]

# GENERATORS
# Sines given as {amplitude bin} in units of full scale (the bin may be
# fractional), plus uniform noise of a given rms from a fixed seed.
proc write_samples {name count components {noise_rms 0.0} {seed 1}} {
  set pi [expr {acos(-1.0)}]
  expr {srand($seed)}
  set spread [expr {$noise_rms * sqrt(12.0)}]
  set lines {}
  for {set n 0} {$n < $count} {incr n} {
    set value [expr {$spread * (rand() - 0.5)}]
    foreach component $components {
      lassign $component amplitude bin
      set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + 0.3)}]
    }
    lappend lines [format %.12g $value]
  }
  write_file $name [join $lines \n]\n
}

# Second-order loop of the design (a1 = b1 = 0.25, c2 = 0.5, d2 = 0.25)
proc write_bits {name count amplitude bin {invert 0}} {
  set pi [expr {acos(-1.0)}]
  set x1 0.0
  set x2 0.0
  set lines {}
  for {set n 0} {$n < $count} {incr n} {
    set u [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $count)}]
    set y [expr {$x2 >= 0.0 ? 1 : -1}]
    lappend lines [expr {($y > 0) != $invert}]
    set x2 [expr {$x2 + 0.5 * $x1 - 0.25 * $y}]
    set x1 [expr {$x1 + 0.25 * ($u - $y)}]
  }
  write_file $name [join $lines \n]\n
}

proc ratio_db {a b} { expr {20.0 * log10(double($a) / $b)} }

# KNOWN ANSWERS
# Two coherent in-band tones give an exact ratio. A strong tone just above
# the band edge (bin 70 of 64) must not count, and would at twice the band.
test sndr-1 {in-band second tone sets the SNDR, a tone past the band edge does not} -body {
  set file [write_samples two_tones.txt 16384 {{0.5 13} {0.005 41} {0.3 70}}]
  set values [figures [run_script sndr.tcl $file -osr 128 -samples]]
  list [near [dict get $values sndr_db] [ratio_db 0.5 0.005] 0.02] \
      [near [dict get $values signal_dbfs] [ratio_db 0.5 1.0] 0.02] \
      [dict get $values tone_bin] [dict get $values band_bins]
} -result {1 1 13 64}

test sndr-2 {the stronger tone is the signal, in either order} -body {
  set low [write_samples low_strong.txt 16384 {{0.4 13} {0.01 41}}]
  set high [write_samples high_strong.txt 16384 {{0.01 13} {0.4 41}}]
  set first [figures [run_script sndr.tcl $low -osr 128 -samples]]
  set second [figures [run_script sndr.tcl $high -osr 128 -samples]]
  list [dict get $first tone_bin] [dict get $second tone_bin] \
      [near [dict get $first sndr_db] 32.04 0.02] [near [dict get $second sndr_db] 32.04 0.02]
} -result {13 41 1 1}

# White noise of known rms over the whole Nyquist band (OSR 1), so the noise
# estimate averages 32,000 bins and scatters by about 0.03 dB.
test sndr-3 {tone in white noise of known rms} -body {
  set file [write_samples noise.txt 65536 {{0.5 1001}} 0.001 7]
  set values [figures [run_script sndr.tcl $file -osr 1 -samples]]
  set expected [expr {10.0 * log10(0.5 * 0.5 / 2.0 / (0.001 * 0.001))}]
  list [near [dict get $values sndr_db] $expected 0.1] [dict get $values tone_bin]
} -result {1 1001}

# The same noise at OSR 128, where 240 of the 65,536 bins count (five for DC
# and eleven for the tone are left out of the 256 in band). The estimate
# scatters by about 0.4 dB.
test sndr-4 {the same noise in band} -body {
  set file [write_samples noise_band.txt 65536 {{0.5 59}} 0.001 7]
  set values [figures [run_script sndr.tcl $file -osr 128 -samples]]
  set expected [expr {10.0 * log10(0.5 * 0.5 / 2.0 / (0.001 * 0.001 * 240.0 / 32768.0))}]
  near [dict get $values sndr_db] $expected 1.0
} -result 1

# LEAKAGE
# A tone between bins spreads over the whole spectrum without a window. The
# Blackman-Harris sidelobes keep that 90 dB down, so the 70 dB second tone
# still sets the figure.
test sndr-5 {tone between bins} -body {
  set file [write_samples between.txt 16384 {{0.5 13.37} {0.000158 41}}]
  set values [figures [run_script sndr.tcl $file -osr 128 -samples]]
  list [near [dict get $values sndr_db] [ratio_db 0.5 0.000158] 0.1] \
      [near [dict get $values signal_dbfs] [ratio_db 0.5 1.0] 0.05]
} -result {1 1}

# BITSTREAMS
test sndr-6 {bits stand for -1 and +1, inverted bits give the same figures} -body {
  set file [write_bits bits.txt 16384 0.5 13]
  set inverted [write_bits inverted.txt 16384 0.5 13 1]
  set first [figures [run_script sndr.tcl $file -osr 128]]
  set second [figures [run_script sndr.tcl $inverted -osr 128]]
  list [near [dict get $first signal_dbfs] -6.02 0.05] \
      [expr {[dict get $first sndr_db] == [dict get $second sndr_db]}] \
      [expr {[dict get $first sndr_db] > 70.0}] [dict get $first tone_bin]
} -result {1 1 1 13}

test sndr-7 {spectrum file: one row a bin up to Nyquist, the tone near 0 dB less its level} -body {
  set file [write_samples spectrum.txt 4096 {{0.5 11}}]
  set out [file join [temporaryDirectory] spectrum_out.txt]
  figures [run_script sndr.tcl $file -osr 32 -samples -fs 4096 -write $out]
  set channel [open $out r]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  set peak [lindex $lines 12]
  list [llength $lines] [lindex $peak 0] [lindex $peak 1] [expr {[lindex $peak 2] < -6.0 && [lindex $peak 2] > -16.0}]
} -result {2050 11 1.100000e+01 1}

# LEVEL SWEEP
# Overload is the first level past the peak more than 6 dB below it.
test levels-1 {peak and overload of a level sweep, the peak early or late} -body {
  set late {{-10 70.0} {-5 80.0} {-3 81.0} {-1 76.0} {0 40.0}}
  set early {{-10 82.0} {-5 80.0} {-3 77.0} {-1 75.0} {0 60.0}}
  set flat {{-10 70.0} {-5 80.0} {-3 81.0} {-1 78.0} {0 75.5}}
  list [sndr_levels::overload $late] [sndr_levels::overload $early] [lindex [sndr_levels::overload $flat] 1]
} -result {{{-3 81.0} 0} {{-10 82.0} -1} none}

test levels-2 {largest integrator-2 state and the cycles at the swing, in either sign} -body {
  set file [write_file int2.txt "0 5.0e-01\n1 -1.0e+00\n2 1.0e+00\n3 9.99999999999e-01\n4 -9.9e-01\n"]
  sndr_levels::limited $file 1.0
} -result {1.0 3}

test levels-3 {a garbled, short-row or missing integrator-2 record is refused} -body {
  list [catch { sndr_levels::limited [write_file int2_bad.txt "0 5.0e-01\n1 x\n"] 1.0 }] \
      [catch { sndr_levels::limited [write_file int2_short.txt "0 5.0e-01\n1\n"] 1.0 }] \
      [catch { sndr_levels::limited [file join [temporaryDirectory] no_int2.txt] 1.0 }]
} -result {1 1 1}

# REFUSED RECORDS
test sndr-8 {short record} -body {
  refused [run_script sndr.tcl [write_bits short.txt 2048 0.5 5] -osr 128]
} -result 1

test sndr-9 {empty record} -body {
  refused [run_script sndr.tcl [write_file empty.txt ""] -osr 128]
} -result 1

test sndr-10 {a line that is not a bit} -body {
  set lines [split [string trim [read [set channel [open [write_bits garbled.txt 4096 0.5 5]]]]] \n]
  close $channel
  lset lines 100 2
  set garbled [write_file garbled.txt [join $lines \n]\n]
  lset lines 100 x
  set word [write_file word.txt [join $lines \n]\n]
  lset lines 100 ""
  set blank [write_file blank.txt [join $lines \n]\n]
  list [refused [run_script sndr.tcl $garbled -osr 128]] [refused [run_script sndr.tcl $word -osr 128]] \
      [refused [run_script sndr.tcl $blank -osr 128]]
} -result {1 1 1}

test sndr-11 {length not a power of two, missing file or option} -body {
  set odd [write_bits odd.txt 5000 0.5 5]
  list [refused [run_script sndr.tcl $odd -osr 128]] \
      [refused [run_script sndr.tcl [file join [temporaryDirectory] none.txt] -osr 128]] \
      [refused [run_script sndr.tcl [write_bits no_osr.txt 4096 0.5 5]]]
} -result {1 1 1}

test sndr-12 {sample values that are not numbers, and a silent record} -body {
  set nan [write_file nan.txt [join [lrepeat 4096 nan] \n]\n]
  set silent [write_file silent.txt [join [lrepeat 4096 0.0] \n]\n]
  list [refused [run_script sndr.tcl $nan -osr 128 -samples]] \
      [refused [run_script sndr.tcl $silent -osr 128 -samples]]
} -result {1 1}

finish
