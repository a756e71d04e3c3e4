#!/usr/bin/env tclsh

source [file join [file dirname [info script]] sndr.tcl]
source [file join [file dirname [info script]] model_run.tcl]
source [file join [file dirname [info script]] provenance.tcl]

namespace eval sndr_levels {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable cycles 65536
  variable osr 128
  variable levels {-80 -75 -70 -65 -60 -55 -50 -45 -40 -35 -30 -25 -20 -15 -10 -6 -5 -3 -2 -1 0}
  variable fall_db 6.0          ;# below the peak, past it, marks overload
  variable dc_fraction [expr {1.0 / 256}]
}

proc sndr_levels::run {params out arguments} {
  variable cycles
  model_run::main [list -params $params -cycles $cycles -out $out {*}$arguments]
  return [file join $out bits.txt]
}

# INTEGRATOR 2
# The largest magnitude that integrator 2 reached after phase 2, and the
# cycles in which it sat at its swing
proc sndr_levels::limited {file_name swing} {
  set largest 0.0
  set held 0
  set row_number 0
  foreach line [split [string trim [values::read_text $file_name]] \n] {
    incr row_number
    lassign [values::fields $file_name $line $row_number 2] cycle state
    set state [expr {abs([values::number $state "$file_name line $row_number"])}]
    set largest [expr {max($largest, $state)}]
    if {$state >= $swing * (1.0 - 1e-9)} { incr held }
  }
  list $largest $held
}

proc sndr_levels::parameter_text {params} {
  set lines {}
  foreach line [split [values::read_text $params] \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} { lappend lines "$name = $value" }
  }
  return $lines
}

# LEVEL SWEEP
# The tone stays in the bin that the runner picks, and the SNDR is read in
# that bin, since a small tone is not the strongest bin in band.
proc sndr_levels::sweep {params out} {
  variable levels
  variable osr
  variable cycles
  set rows {}
  foreach level $levels {
    set bits [run $params [file join $out level_$level] [list -level $level]]
    set bin [model_run::default_bin $cycles [model_run::parameter $params fs]]
    set result [sndr::measure [sndr::read_record $bits 0] $osr $bin]
    lassign [limited [file join $out level_$level int2.txt] [model_run::parameter $params ota2_swing]] largest held
    lappend rows [list $level [dict get $result sndr_db] [dict get $result signal_dbfs] $largest $held]
    puts stderr [format "level %4s dBFS: SNDR %.1f dB" $level [dict get $result sndr_db]]
  }
  return $rows
}

# The peak, and the first level past it at which the SNDR has fallen by
# fall_db; none if it never does.
proc sndr_levels::overload {rows} {
  variable fall_db
  set peak_index 0
  set index 0
  foreach row $rows {
    if {[lindex $row 1] > [lindex $rows $peak_index 1]} { set peak_index $index }
    incr index
  }
  set peak [lindex $rows $peak_index]
  set overload none
  foreach row [lrange $rows $peak_index+1 end] {
    if {[lindex $row 1] < [lindex $peak 1] - $fall_db} {
      set overload [lindex $row 0]
      break
    }
  }
  return [list $peak $overload]
}

# IDLE TONES
# The strongest in-band bin clear of DC against the noise of the band, both
# in dBFS, with no tone at the input.
proc sndr_levels::idle {bits} {
  variable osr
  set values [sndr::read_record $bits 0]
  set powers [sndr::spectrum $values]
  set count [llength $values]
  set band [expr {int($count / (2.0 * $osr))}]
  set strongest 0.0
  set where 0
  set total 0.0
  for {set k [expr {$sndr::lobe + 1}]} {$k <= $band} {incr k} {
    set power [lindex $powers $k]
    set total [expr {$total + $power}]
    if {$power > $strongest} {
      set strongest $power
      set where $k
    }
  }
  set density [expr {([tcl::mathop::+ {*}$values]) / $count}]
  return [dict create bin $where strongest_dbfs [expr {10.0 * log10($strongest / 0.5)}] \
              band_dbfs [expr {10.0 * log10($total / 0.5)}] mean $density \
              powers $powers]
}

# PLOTS
proc sndr_levels::gnuplot {script} {
  set channel [open |[list gnuplot 2>@ stderr] w]
  puts $channel $script
  close $channel
}

proc sndr_levels::plot_levels {rows png} {
  set data [file rootname $png].dat
  set channel [open $data w]
  foreach row $rows { puts $channel [join [lrange $row 0 1] " "] }
  close $channel
  gnuplot [string map [list @PNG@ $png @DATA@ $data] {
set terminal pngcairo size 560,380 font ",10"
set output "@PNG@"
set xlabel "input level (dBFS)"
set ylabel "SNDR (dB)"
set xrange [-82:2]
set yrange [-10:100]
set grid
set key off
plot x + 88 with lines lc rgb "gray" dt 2, "@DATA@" using 1:2 with linespoints pt 7 ps 0.6 lc rgb "#1f5fa8"
}]
  file delete $data
}

proc sndr_levels::plot_spectrum {spectrum_file png fs osr} {
  set band [expr {$fs / (2.0 * $osr)}]
  gnuplot [string map [list @PNG@ $png @DATA@ $spectrum_file @BAND@ $band] {
set terminal pngcairo size 560,380 font ",10"
set output "@PNG@"
set logscale x
set xlabel "frequency (Hz)"
set ylabel "power per bin (dBFS)"
set xrange [100:1.28e6]
set yrange [-160:0]
set grid
set key off
set arrow from @BAND@, graph 0 to @BAND@, graph 1 nohead lc rgb "gray" dt 2
plot "@DATA@" using 2:3 every ::2 with lines lc rgb "#1f5fa8"
}]
}

# RECORD
proc sndr_levels::record {file_name params source commit rows peak overload zero small dc_volts} {
  variable cycles
  variable osr
  variable fall_db
  set fs [model_run::parameter $params fs]
  set bin [model_run::default_bin $cycles $fs]
  set lines {}
  lappend lines "This file is generated by `make sndr-levels` (scripts/sndr_levels.tcl running the loop model in Icarus), so edit those and not this file."
  lappend lines ""
  lappend lines "# SNDR against input level, from the model"
  lappend lines ""
  lappend lines [format "We ran the real-number model of the loop (model/modulator.sv with model/int_step.sv) for %d cycles at each input level, with the tone in bin %d (%.0f Hz) and a 4-term Blackman-Harris window, and read the SNDR over the %.0f Hz band (OSR %d) with scripts/sndr.tcl. Every figure here comes from the model, not from a transistor run." $cycles $bin [expr {$bin * $fs / $cycles}] [expr {$fs / (2.0 * $osr)}] $osr]
  lappend lines ""
  lappend lines "This sweep ran at commit $commit. The block parameters are $source, and the run used these values:"
  lappend lines ""
  foreach comment [provenance::comments $params] { lappend lines "> $comment" }
  lappend lines ""
  lappend lines "| Parameter | Value |"
  lappend lines "|---|---|"
  foreach line [parameter_text $params] {
    lassign [split $line =] name value
    lappend lines "| [string trim $name] | [string trim $value] |"
  }
  lappend lines ""
  lappend lines "## Results"
  lappend lines ""
  lappend lines [format "Both integrators are held at the output swings of their OTAs (%s V for ota1 and %s V for ota2, differential). The last two columns give the largest integrator-2 state after phase 2 and the number of the %d cycles in which it sat at its swing." \
                     [format %.3f [model_run::parameter $params ota1_swing]] [format %.3f [model_run::parameter $params ota2_swing]] $cycles]
  lappend lines ""
  lappend lines "| Input (dBFS) | SNDR (dB) | Tone read (dBFS) | Largest integrator-2 state (V) | Cycles at the swing |"
  lappend lines "|---|---|---|---|---|"
  foreach row $rows {
    lappend lines [format "| %s | %.1f | %.2f | %.3f | %d |" {*}$row]
  }
  lappend lines ""
  lappend lines [format "The peak SNDR is %.1f dB at %s dBFS." [lindex $peak 1] [lindex $peak 0]]
  if {$overload eq "none"} {
    lappend lines [format "Up to 0 dBFS the SNDR stays within %.0f dB of the peak, so the loop does not overload in this sweep." $fall_db]
  } else {
    lappend lines [format "We take overload as the first level above the peak at which the SNDR is more than %.0f dB below it, which is %s dBFS." $fall_db $overload]
  }
  lappend lines ""
  lappend lines {![SNDR against input level](sndr_levels.png)}
  lappend lines ""
  lappend lines "## Idle tones"
  lappend lines ""
  lappend lines "With no tone at the input the loop still sees the offsets of the parameter file, so both runs below carry a DC (the mean of the bitstream, in units of full scale). The table gives the strongest in-band bin clear of DC, the power of the whole band, and how far that bin stands above the mean in-band bin. A limit cycle of a second-order loop would sit near fs times the mean."
  lappend lines ""
  lappend lines "| Input | Mean of the bitstream | Strongest bin | Its frequency | fs times the mean | Its power | Band power | Above the mean bin |"
  lappend lines "|---|---|---|---|---|---|---|---|"
  foreach {name idle} [list "0 V" $zero [format "%.4f V (1/256 FS)" $dc_volts] $small] {
    set where [dict get $idle bin]
    set bins [expr {$cycles / (2 * $osr) - $sndr::lobe}]
    set above [expr {[dict get $idle strongest_dbfs] - [dict get $idle band_dbfs] + 10.0 * log10($bins)}]
    lappend lines [format "| %s | %.5f | %d | %.0f Hz | %.0f Hz | %.1f dBFS | %.1f dBFS | %.1f dB |" $name \
                       [dict get $idle mean] $where [expr {$where * $fs / $cycles}] \
                       [expr {abs([dict get $idle mean]) * $fs}] \
                       [dict get $idle strongest_dbfs] [dict get $idle band_dbfs] $above]
  }
  set channel [open $file_name w]
  puts $channel [join $lines \n]
  close $channel
}

proc sndr_levels::main {arguments} {
  variable root
  variable osr
  variable cycles
  variable dc_fraction
  set options [dict create -out [file join $root build model_levels]]
  if {[llength $arguments] % 2 != 0} { error "options come in pairs: $arguments" }
  foreach {name value} $arguments {
    if {$name ni {-params -out -record -plot -spectrum}} { error "unknown option $name" }
    dict set options $name $value
  }
  if {![dict exists $options -params]} { error "option -params is missing" }
  set params [file normalize [dict get $options -params]]
  set out [file normalize [dict get $options -out]]
  set relative [string map [list $root/ ""] $params]
  if {[string match "tests/cases/*" $relative]} {
    set source "the typical test input $relative, typed by hand from the design figures and not extracted from block simulations"
  } else {
    set run [file dirname $relative]
    set source "those that scripts/model_params.tcl extracted from block simulations in the sndr_model run $run ($relative, whose header follows)"
  }
  set fs [model_run::parameter $params fs]

  # SPECTRUM AT -6 DBFS
  if {[dict exists $options -spectrum]} {
    set bits [run $params [file join $out spectrum] {-level -6}]
    set spectrum_file [file join $out spectrum.txt]
    set text [sndr::main [list $bits -osr $osr -fs $fs -write $spectrum_file]]
    puts $text
    plot_spectrum $spectrum_file [dict get $options -spectrum] $fs $osr
  }

  if {![dict exists $options -record]} return
  set rows [sweep $params $out]
  lassign [overload $rows] peak overload
  set vref [model_run::parameter $params vref]
  set dc_volts [expr {$dc_fraction * $vref}]
  set zero [idle [run $params [file join $out idle_zero] {-level off}]]
  set small [idle [run $params [file join $out idle_dc] [list -level off -dc $dc_volts]]]
  set outputs [list [dict get $options -record]]
  if {[dict exists $options -plot]} { lappend outputs [dict get $options -plot] }
  record [dict get $options -record] $params $source [provenance::commit $root $outputs] \
      $rows $peak $overload $zero $small $dc_volts
  if {[dict exists $options -plot]} { plot_levels $rows [dict get $options -plot] }
  puts [format "peak_sndr_db = %.2f" [lindex $peak 1]]
  puts "peak_level_dbfs = [lindex $peak 0]"
  puts "overload_dbfs = $overload"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {sndr_levels::main $argv} result]} {
    puts stderr "sndr_levels: $result"
    exit 1
  }
}
