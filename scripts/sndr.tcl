#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]

namespace eval sndr {
  # The 4-term Blackman-Harris window: sidelobes at -92 dB, main lobe four
  # bins either side.
  variable coefficients {0.35875 0.48829 0.14128 0.01168}
  variable lobe 5               ;# bins either side of a tone or of DC given to it
  variable shortest 4096
  variable fewest_band_bins 32
}

# RECORD
# One value a line. A bitstream holds 0 or 1 and stands for -1 or +1 of full
# scale; with -samples the lines are values in units of full scale.
proc sndr::read_record {file_name samples} {
  set values {}
  set line_number 0
  foreach line [split [string trimright [values::read_text $file_name] \n] \n] {
    incr line_number
    set word [string trim $line]
    if {$word eq ""} { error "$file_name line $line_number is empty" }
    if {$samples} {
      lappend values [values::number $word "$file_name line $line_number"]
    } elseif {$word eq "1"} {
      lappend values 1.0
    } elseif {$word eq "0"} {
      lappend values -1.0
    } else {
      error "$file_name line $line_number: '$word' is not a bit"
    }
  }
  return $values
}

proc sndr::window {count} {
  variable coefficients
  lassign $coefficients a0 a1 a2 a3
  set step [expr {2.0 * acos(-1.0) / $count}]
  set weights {}
  for {set n 0} {$n < $count} {incr n} {
    set x [expr {$step * $n}]
    lappend weights [expr {$a0 - $a1 * cos($x) + $a2 * cos(2.0 * $x) - $a3 * cos(3.0 * $x)}]
  }
  return $weights
}

# FFT
# Iterative radix-2, decimation in time, on lists of real and imaginary parts.
proc sndr::fft {real imaginary} {
  set count [llength $real]
  set bits 0
  while {(1 << $bits) < $count} { incr bits }
  if {(1 << $bits) != $count} { error "FFT length $count is not a power of two" }

  # BIT REVERSAL
  set j 0
  for {set i 0} {$i < $count - 1} {incr i} {
    if {$i < $j} {
      set t [lindex $real $i]
      lset real $i [lindex $real $j]
      lset real $j $t
      set t [lindex $imaginary $i]
      lset imaginary $i [lindex $imaginary $j]
      lset imaginary $j $t
    }
    set m [expr {$count >> 1}]
    while {$m >= 1 && ($j & $m)} {
      set j [expr {$j ^ $m}]
      set m [expr {$m >> 1}]
    }
    set j [expr {$j | $m}]
  }

  # TWIDDLES
  set cosines {}
  set sines {}
  set step [expr {-2.0 * acos(-1.0) / $count}]
  for {set k 0} {$k < $count / 2} {incr k} {
    lappend cosines [expr {cos($step * $k)}]
    lappend sines [expr {sin($step * $k)}]
  }

  # BUTTERFLIES
  for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
    set half [expr {$size / 2}]
    set stride [expr {$count / $size}]
    for {set k 0} {$k < $half} {incr k} {
      set c [lindex $cosines [expr {$k * $stride}]]
      set s [lindex $sines [expr {$k * $stride}]]
      for {set top $k} {$top < $count} {incr top $size} {
        set bottom [expr {$top + $half}]
        set xr [lindex $real $bottom]
        set xi [lindex $imaginary $bottom]
        set tr [expr {$c * $xr - $s * $xi}]
        set ti [expr {$c * $xi + $s * $xr}]
        set ur [lindex $real $top]
        set ui [lindex $imaginary $top]
        lset real $top [expr {$ur + $tr}]
        lset imaginary $top [expr {$ui + $ti}]
        lset real $bottom [expr {$ur - $tr}]
        lset imaginary $bottom [expr {$ui - $ti}]
      }
    }
  }
  return [list $real $imaginary]
}

# SPECTRUM
# Power of each bin up to Nyquist, scaled so that the bins of a sine of
# amplitude A sum to A^2/2 (one-sided, window power removed).
proc sndr::spectrum {values} {
  set count [llength $values]
  set weights [window $count]
  set power_sum 0.0
  set windowed {}
  foreach value $values weight $weights {
    lappend windowed [expr {$value * $weight}]
    set power_sum [expr {$power_sum + $weight * $weight}]
  }
  lassign [fft $windowed [lrepeat $count 0.0]] real imaginary
  set scale [expr {2.0 / ($count * $power_sum)}]
  set powers {}
  for {set k 0} {$k <= $count / 2} {incr k} {
    set xr [lindex $real $k]
    set xi [lindex $imaginary $k]
    lappend powers [expr {$scale * ($xr * $xr + $xi * $xi)}]
  }
  return $powers
}

# SNDR
# The tone is the strongest in-band bin clear of DC. Its power is summed over
# its main lobe and a bin either side, noise and distortion over every other
# in-band bin. White noise therefore reads low by the share of the band
# given to DC and to the tone (0.28 dB for 16 of 256 bins).
proc sndr::measure {values osr {forced_bin {}}} {
  variable lobe
  variable shortest
  variable fewest_band_bins
  set count [llength $values]
  if {$count < $shortest} { error "record of $count samples is shorter than $shortest" }
  if {$count & ($count - 1)} { error "record of $count samples is not a power of two" }
  if {$osr < 1} { error "OSR $osr is below 1" }
  set band [expr {int(floor($count / (2.0 * $osr)))}]
  if {$band < $fewest_band_bins} { error "band of $band bins is too narrow for $count samples at OSR $osr" }

  set powers [spectrum $values]

  if {$forced_bin ne {}} {
    set tone $forced_bin
    if {$tone <= 2 * $lobe || $tone > $band - $lobe} { error "tone bin $tone is not in band clear of DC" }
  } else {
    set tone -1
    set peak -1.0
    for {set k [expr {$lobe + 1}]} {$k <= $band} {incr k} {
      if {[lindex $powers $k] > $peak} {
        set peak [lindex $powers $k]
        set tone $k
      }
    }
    if {$tone <= 2 * $lobe || $tone > $band - $lobe} {
      error "the strongest in-band bin ($tone) is too close to DC or to the band edge"
    }
  }

  set signal 0.0
  set noise 0.0
  for {set k 1} {$k <= $band} {incr k} {
    set power [lindex $powers $k]
    if {abs($k - $tone) <= $lobe} {
      set signal [expr {$signal + $power}]
    } elseif {$k > $lobe} {
      set noise [expr {$noise + $power}]
    }
  }
  if {$signal <= 0.0} { error "no signal in the record" }
  if {$noise <= 0.0} { error "no noise in band, SNDR is unbounded" }

  return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] \
              signal_dbfs [expr {10.0 * log10($signal / 0.5)}] \
              tone_bin $tone band_bins $band powers $powers]
}

proc sndr::write_spectrum {file_name powers fs count} {
  set channel [open $file_name w]
  puts $channel "bin frequency_hz power_db"
  set k 0
  foreach power $powers {
    # 0 dB is a full-scale sine spread over its lobe, so one bin reads below it
    puts $channel [format "%d %.6e %.3f" $k [expr {$k * $fs / $count}] \
                       [expr {10.0 * log10(max($power, 1e-30) / 0.5)}]]
    incr k
  }
  close $channel
}

proc sndr::main {arguments} {
  if {[llength $arguments] < 1} { error "usage: sndr.tcl RECORD -osr OSR ?-samples? ?-bin K? ?-fs HZ? ?-write FILE?" }
  set file_name [lindex $arguments 0]
  set options [dict create -osr {} -fs 2.56e6]
  set samples 0
  set rest [lrange $arguments 1 end]
  while {[llength $rest] > 0} {
    set rest [lassign $rest name]
    if {$name eq "-samples"} {
      set samples 1
      continue
    }
    if {$name ni {-osr -bin -fs -write}} { error "unknown option $name" }
    if {[llength $rest] == 0} { error "option $name needs a value" }
    set rest [lassign $rest value]
    dict set options $name $value
  }
  if {[dict get $options -osr] eq ""} { error "option -osr is missing" }
  set osr [values::number [dict get $options -osr] "-osr"]
  set fs [values::number [dict get $options -fs] "-fs"]
  set forced {}
  if {[dict exists $options -bin]} {
    set forced [dict get $options -bin]
    if {![string is integer -strict $forced]} { error "-bin must be an integer" }
  }

  set values [read_record $file_name $samples]
  set result [measure $values $osr $forced]
  if {[dict exists $options -write]} {
    write_spectrum [dict get $options -write] [dict get $result powers] $fs [llength $values]
  }
  return [join [list \
      [format "sndr_db = %.2f" [dict get $result sndr_db]] \
      [format "signal_dbfs = %.2f" [dict get $result signal_dbfs]] \
      "tone_bin = [dict get $result tone_bin]" \
      "band_bins = [dict get $result band_bins]"] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {sndr::main $argv} result]} {
    puts stderr "sndr: $result"
    exit 1
  }
  puts $result
}
