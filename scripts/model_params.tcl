#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]
source [file join [file dirname [info script]] loopgain.tcl]
source [file join [file dirname [info script]] offset.tcl]
source [file join [file dirname [info script]] provenance.tcl]

namespace eval model_params {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable library_cells {ota2 comparator clockgen trimdac bootswitch resetswitch}
  variable swing_fall_db 20.0
}

# DECKS
# A bench body is a plain deck whose .include lines are relative to its own
# folder. It is written out flat behind the run's header and netlist, with the
# schematic cells that the netlist does not define, as signoff does for a deck.
proc model_params::expand {file_name {depth 0}} {
  variable root
  if {$depth > 8} { error "$file_name: includes nest deeper than 8" }
  set folder [file dirname [file normalize $file_name]]
  set lines {}
  foreach line [split [values::read_text $file_name] \n] {
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
      if {[file pathtype $path] ne "absolute"} { set path [file join $folder $path] }
      lappend lines "* from [file tail $path]" [expand $path [expr {$depth + 1}]]
    } else {
      lappend lines [string map [list {$ROOT} $root] $line]
    }
  }
  join $lines \n
}

proc model_params::defined_subckts {text} {
  lmap {whole name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
    string tolower $name
  }
}

# Magic flattens the drawn cells, so an inner net that a bench probes as
# xint.xota.vcmb is xint.xota_vcmb in the extracted netlist.
proc model_params::flat_names {text netlist} {
  set map {}
  foreach name [lsort -unique [regexp -all -inline -nocase {\m[a-z_]\w*(?:\.[a-z_]\w*){2,}} $text]] {
    set parts [split $name .]
    set inner [join [lrange $parts 1 end] _]
    if {[regexp -nocase "\\m[string map {. \\.} $inner]\\M" $netlist]} {
      lappend map $name "[lindex $parts 0].$inner"
    }
  }
  split [string map $map $text] \n
}

proc model_params::environment {} {
  foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      error "$name is not set: run this from a signoff command bench"
    }
  }
}

proc model_params::write_deck {body_file deck_file {parameters {}}} {
  variable root
  variable library_cells
  environment
  set netlist [values::read_text $::env(SIGNOFF_NETLIST)]
  set defined [defined_subckts $netlist]

  set body [split [expand $body_file] \n]
  set lines [list [lindex $body 0]]
  lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
  foreach cell $library_cells {
    if {[string tolower $cell] ni $defined} {
      set path [file join $root build xschem sub $cell.spice]
      if {![file exists $path]} { error "no $path: make subckts" }
      lappend lines ".include $path"
    }
  }
  set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
  if {![file exists $stdcells]} { error "no standard-cell netlist $stdcells" }
  lappend lines ".include $stdcells"
  foreach {name value} $parameters { lappend lines ".param $name = $value" }
  lappend lines {*}[flat_names [join [lrange $body 1 end] \n] $netlist]

  set channel [open $deck_file w]
  puts $channel [join $lines \n]
  close $channel
  return $deck_file
}

# Lines of an ngspice log that void its results, as signoff reads them
proc model_params::log_errors {text} {
  set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit}
  set found {}
  foreach line [split $text \n] {
    if {[regexp $pattern $line]} { lappend found [string trim $line] }
  }
  return $found
}

# Runs a deck in its own folder; its log sits beside it
proc model_params::simulate {deck_file} {
  set folder [file dirname [file normalize $deck_file]]
  set log_file [file rootname $deck_file].log
  set status [catch {
    exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder \
        [file tail $deck_file] [file normalize $log_file]
  } message]
  set text [values::read_text $log_file]
  set found [log_errors $text]
  if {$status || [llength $found]} {
    set first [expr {[llength $found] ? [lindex $found 0] : $message}]
    error "ngspice failed on [file tail $deck_file]: $first (see $log_file)"
  }
  return $text
}

# TABLES
# A transient table of wrdata with wr_vecnames and wr_singlescale: the scale
# once, then each real vector. Returns a dict of the columns by name.
proc model_params::read_wave {file_name scale} {
  set lines [split [string trim [values::read_text $file_name]] \n]
  set names [regexp -all -inline {\S+} [lindex $lines 0]]
  if {[lindex $names 0] ne $scale} { error "$file_name: the first column is not $scale" }
  if {[llength [lsort -unique $names]] != [llength $names]} {
    error "$file_name: a vector appears twice, so it is complex"
  }
  set wave [dict create]
  foreach name $names { dict set wave $name {} }
  set previous {}
  set row_number 1
  foreach line [lrange $lines 1 end] {
    incr row_number
    set fields [values::fields $file_name $line $row_number [llength $names]]
    foreach name $names field $fields {
      dict lappend wave $name [values::number $field "$file_name line $row_number"]
    }
    set x [lindex $fields 0]
    if {$previous ne {} && $x <= $previous} { error "$file_name line $row_number: $scale does not increase" }
    set previous $x
  }
  if {$row_number < 3} { error "$file_name has fewer than two data rows" }
  return $wave
}

proc model_params::vector {table name file_name} {
  if {![dict exists $table $name]} { error "$file_name: no vector '$name'" }
  dict get $table $name
}

# Linear interpolation of ys at x, which must lie inside xs
proc model_params::value_at {xs ys x} {
  if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
    error "[format %g $x] lies outside [format %g [lindex $xs 0]] to [format %g [lindex $xs end]]"
  }
  set index 1
  while {[lindex $xs $index] < $x} { incr index }
  set x0 [lindex $xs $index-1]
  set x1 [lindex $xs $index]
  set y0 [lindex $ys $index-1]
  set y1 [lindex $ys $index]
  if {$x1 == $x0} { return $y1 }
  expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# OTA FIGURES
# The gain record of the series copy, from loopgain::read_record
proc model_params::magnitudes {record name file_name} {
  lmap value [loopgain::column $record $name $file_name] {
    lassign $value re im
    expr {hypot($re, $im)}
  }
}

# DC gain at the lowest frequency, which must sit on the flat part
proc model_params::dc_gain {record name file_name} {
  set gains [magnitudes $record $name $file_name]
  set first [lindex $gains 0]
  set second [lindex $gains 1]
  if {$first <= 1.0} { error "$file_name: $name is [format %g $first] at the lowest frequency" }
  if {abs($second / $first - 1.0) > 0.02} {
    error "$file_name: $name still falls at the lowest frequency, so it shows no DC gain"
  }
  return $first
}

# gm = 2 pi f |A| Cc where the gain falls through the level on the -20 dB per
# decade slope. A slope off by more than 4 dB per decade there is refused.
proc model_params::gm_from_gain {record name cc file_name {level_db 30.0}} {
  set frequencies [dict get $record frequency]
  set gains [lmap value [magnitudes $record $name $file_name] {
    if {$value <= 0.0} { error "$file_name: $name has a zero magnitude" }
    expr {20.0 * log10($value)}
  }]
  set index [lsearch -exact -integer [lmap db $gains {expr {$db < $level_db}}] 1]
  if {$index < 1} { error "$file_name: $name never falls through $level_db dB" }
  set f0 [expr {log10([lindex $frequencies $index-1])}]
  set f1 [expr {log10([lindex $frequencies $index])}]
  set g0 [lindex $gains $index-1]
  set g1 [lindex $gains $index]
  set log_f [expr {$f0 + ($level_db - $g0) * ($f1 - $f0) / ($g1 - $g0)}]

  set log_frequencies [lmap f $frequencies {expr {log10($f)}}]
  set slope [expr {([value_at $log_frequencies $gains [expr {$log_f + 0.25}]]
                    - [value_at $log_frequencies $gains [expr {$log_f - 0.25}]]) / 0.5}]
  if {abs($slope + 20.0) > 4.0} {
    error "$file_name: $name falls at [format %.1f $slope] dB per decade at $level_db dB, not on a single pole"
  }
  expr {2.0 * acos(-1.0) * 10.0 ** $log_f * 10.0 ** ($level_db / 20.0) * $cc}
}

# Per-side capacitance from a differential current and voltage, Im(i/v)/(2 pi f)
proc model_params::capacitance {record current voltage frequency file_name} {
  set frequencies [dict get $record frequency]
  set values [lmap i [loopgain::column $record $current $file_name] v [loopgain::column $record $voltage $file_name] {
    lindex [loopgain::div $i $v] 1
  }]
  set c [expr {[value_at $frequencies $values $frequency] / (2.0 * acos(-1.0) * $frequency)}]
  if {$c <= 0.0} { error "$file_name: $current over $voltage is not capacitive at [format %g $frequency] Hz" }
  return $c
}

# Slew rate of a step that starts at t_step and is over by t_step + span: the
# mean slope from 20% to 60% of the change, which the output covers while
# the input pair is steered fully
proc model_params::slew_rate {wave name t_step span file_name} {
  set times [vector $wave time $file_name]
  set values [vector $wave $name $file_name]
  set v0 [value_at $times $values $t_step]
  set v1 [value_at $times $values [expr {$t_step + $span}]]
  set change [expr {$v1 - $v0}]
  if {abs($change) < 0.05} { error "$file_name: the step moves $name by only [format %.3g $change] V" }
  set crossed {}
  foreach fraction {0.2 0.6} {
    set level [expr {$v0 + $fraction * $change}]
    set previous_t {}
    foreach t $times v $values {
      if {$t > $t_step && $previous_t ne {} && ($v - $level) * ($previous_v - $level) <= 0.0 && $v != $previous_v} {
        lappend crossed [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        break
      }
      set previous_t $t
      set previous_v $v
    }
  }
  if {[llength $crossed] != 2} { error "$file_name: $name does not cross 20% and 60% of its step" }
  lassign $crossed t20 t60
  if {$t60 <= $t20} { error "$file_name: $name is not monotonic in its step" }
  expr {abs(0.4 * $change) / ($t60 - $t20)}
}

# OUTPUT SWING
# A swing record holds one point a line, direction output gain, walking out
# from rest in each direction. Returns a dict of direction to the points of
# that walk, {output gain} in order.
proc model_params::swing_points {file_name} {
  set lines [split [string trim [values::read_text $file_name]] \n]
  if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {direction output_v gain}} {
    error "$file_name: the header is not 'direction output_v gain'"
  }
  set walks [dict create]
  set row_number 1
  foreach line [lrange $lines 1 end] {
    incr row_number
    lassign [values::fields $file_name $line $row_number 3] direction output gain
    set what "$file_name line $row_number"
    set direction [values::number $direction $what]
    set output [values::number $output $what]
    set gain [values::number $gain $what]
    if {$direction != 1.0 && $direction != -1.0} { error "$what: direction [format %g $direction] is not 1 or -1" }
    if {$gain <= 0.0} { error "$what: the gain is [format %g $gain]" }
    dict lappend walks [expr {int($direction)}] [list $output $gain]
  }
  if {[dict size $walks] != 2} { error "$file_name does not walk in both directions" }
  return $walks
}

# The differential output swing is the output at which the DC gain has fallen
# fall_db below its largest value in the sweep, interpolated in dB between the
# two points around it, and the smaller of the two directions.
proc model_params::output_swing {walks fall_db what} {
  set peak 0.0
  dict for {direction points} $walks {
    foreach point $points { set peak [expr {max($peak, [lindex $point 1])}] }
  }
  set level_db [expr {20.0 * log10($peak) - $fall_db}]
  set swings {}
  dict for {direction points} $walks {
    if {[llength $points] < 3} { error "$what: the walk towards $direction has fewer than three points" }
    set found {}
    set previous {}
    foreach point $points {
      lassign $point output gain
      set gain_db [expr {20.0 * log10($gain)}]
      if {$previous ne {}} {
        lassign $previous previous_output previous_db
        if {$direction * ($output - $previous_output) <= 0.0} {
          error "$what: the output does not move towards $direction at [format %.4g $output] V"
        }
        if {$gain_db < $level_db} {
          set found [expr {$previous_output + ($output - $previous_output)
                           * ($previous_db - $level_db) / ($previous_db - $gain_db)}]
          break
        }
      } elseif {$gain_db < $level_db} {
        error "$what: the gain at rest is already [format %.1f $fall_db] dB below its peak"
      }
      set previous [list $output $gain_db]
    }
    if {$found eq ""} {
      error "$what: the gain never falls [format %.1f $fall_db] dB towards $direction, so the sweep is too short"
    }
    lappend swings [expr {abs($found)}]
  }
  tcl::mathfunc::min {*}$swings
}

# NOISE
# Spectra are in V per root Hz, as ngspice writes them. Trapezoids on the
# power density between f_low and f_high.
proc model_params::integrate_power {frequencies densities f_low f_high} {
  set total 0.0
  set previous_f {}
  foreach f $frequencies d $densities {
    set power [expr {$d * $d}]
    if {$previous_f ne {}} {
      set a [expr {max($previous_f, $f_low)}]
      set b [expr {min($f, $f_high)}]
      if {$b > $a} {
        set pa [expr {$previous_power + ($power - $previous_power) * ($a - $previous_f) / ($f - $previous_f)}]
        set pb [expr {$previous_power + ($power - $previous_power) * ($b - $previous_f) / ($f - $previous_f)}]
        set total [expr {$total + 0.5 * ($pa + $pb) * ($b - $a)}]
      }
    }
    set previous_f $f
    set previous_power $power
  }
  return $total
}

proc model_params::spectrum {record name file_name} {
  lmap value [loopgain::column $record $name $file_name] {
    lassign $value re im
    if {$re < 0.0 || $im != 0.0} { error "$file_name: $name is not a noise density" }
    set re
  }
}

# Thermal part at the output: the density clipped to its white level, read at
# f_white, over the whole record. It is referred to the input by the
# output-to-input ratio at f_white. The flicker part is what the input
# density holds above its white level from 10 Hz to 10 kHz. Returns the two
# rms values.
proc model_params::ota_noise {record file_name {f_white 1e6}} {
  set frequencies [dict get $record frequency]
  set output [spectrum $record output $file_name]
  set input [spectrum $record input $file_name]
  set white_out [value_at $frequencies $output $f_white]
  set white_in [value_at $frequencies $input $f_white]
  if {$white_out <= 0.0 || $white_in <= 0.0} { error "$file_name: no white noise at [format %g $f_white] Hz" }

  set clipped [lmap d $output {expr {min($d, $white_out)}}]
  set thermal_out [integrate_power $frequencies $clipped [lindex $frequencies 0] [lindex $frequencies end]]
  set thermal [expr {sqrt($thermal_out) * $white_in / $white_out}]

  set excess [lmap d $input {expr {sqrt(max(0.0, $d * $d - $white_in * $white_in))}}]
  set flicker [expr {sqrt([integrate_power $frequencies $excess 10.0 1e4])}]
  list $thermal $flicker
}

proc model_params::total_noise {record name file_name} {
  set frequencies [dict get $record frequency]
  expr {sqrt([integrate_power $frequencies [spectrum $record $name $file_name] \
                  [lindex $frequencies 0] [lindex $frequencies end]])}
}

# PARAMETER FILE
namespace eval model_params {
  variable required {
    ota1_gm ota1_i0 ota1_a0 ota1_cc ota1_cpin ota1_cpout ota1_vos
    ota2_gm ota2_i0 ota2_a0 ota2_cc ota2_cpin ota2_cpout ota2_vos
    cs1 ci1 cs2 cd2 ci2 ccomp vref fs t_usable1 t_usable2 noise1_rms noise2_rms
    ota1_swing ota2_swing
  }
  variable optional {ota1_a0_swing temp_c corner int1_reset_state int2_reset_state comparator_vos}
}

proc model_params::write_parameters {file_name parameters {comments {}}} {
  variable required
  variable optional
  foreach name $required {
    if {![dict exists $parameters $name]} { error "no value for $name" }
  }
  set lines [lmap comment $comments { string cat "# " $comment }]
  dict for {name value} $parameters {
    if {$name ni $required && $name ni $optional} { error "unknown parameter $name" }
    if {$name eq "corner"} {
      lappend lines "corner = $value"
    } else {
      if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$name is '$value', not a number"
      }
      lappend lines [format "%s = %.6g" $name $value]
    }
  }
  set channel [open $file_name w]
  puts $channel [join $lines \n]
  close $channel
}

# BLOCK SIMULATIONS
# Every deck runs in its own folder under the run's, at the run's corner.
proc model_params::run_deck {name folder} {
  variable root
  set deck_folder [file join $folder $name]
  file mkdir $deck_folder
  set deck [write_deck [file join $root benches $name.sp] [file join $deck_folder $name.sp]]
  set log [simulate $deck]
  list $deck_folder $log
}

proc model_params::log_value {log name what} {
  if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} { error "$what prints no $name" }
  values::number $value "$what $name"
}

# Returns a dict of the model parameters (SI) and one of the figures to print.
proc model_params::measure {folder corner temp_c {noiseless 0} {with_offset 0}} {
  set pi [expr {acos(-1.0)}]
  set k_boltzmann 1.380649e-23
  set kelvin [expr {$temp_c + 273.15}]
  set p [dict create]
  set f [dict create]

  # CAPACITORS
  lassign [run_deck model_caps $folder] deck_folder
  set file_name [file join $deck_folder caps.txt]
  set record [loopgain::read_record $file_name]
  set unit_12 [capacitance $record unit_cs1_ci1 unit_volts 1e6 $file_name]
  set unit_8 [capacitance $record unit_integrator2 unit_volts 1e6 $file_name]
  set unit_18 [capacitance $record unit_miller1 unit_volts 1e6 $file_name]
  dict set p cs1 [expr {3 * $unit_12}]
  dict set p ci1 [expr {12 * $unit_12}]
  dict set p cs2 [expr {2 * $unit_8}]
  dict set p cd2 $unit_8
  dict set p ci2 [expr {4 * $unit_8}]
  dict set p ota1_cc $unit_18
  dict set p ota2_cc $unit_12
  set out1 [capacitance $record out1 unit_volts 1e6 $file_name]
  set sum1 [capacitance $record sum1 unit_volts 1e6 $file_name]
  dict set p ota1_cpout [expr {$out1 - [dict get $p ci1] - [dict get $p ota1_cc]}]
  set summing_parasitic [expr {$sum1 - [dict get $p ci1] - [dict get $p cs1]}]
  dict set p ota2_cpout [expr {[capacitance $record out2 unit_volts 1e6 $file_name] - [dict get $p ota2_cc]}]
  dict set p ccomp [capacitance $record comparator unit_volts 1e6 $file_name]
  foreach name {ota1_cpout ota2_cpout} {
    if {[dict get $p $name] <= 0.0} { error "$name comes out negative" }
  }
  if {$summing_parasitic < 0.0} { error "the summing-node parasitic comes out negative" }

  # OTA1
  lassign [run_deck model_ota1_ac $folder] deck_folder log
  set file_name [file join $deck_folder ota_ac.txt]
  set record [loopgain::read_record $file_name]
  set cc [dict get $p ota1_cc]
  dict set p ota1_gm [gm_from_gain $record gain $cc $file_name]
  dict set p ota1_a0 [dc_gain $record gain $file_name]
  dict set p ota1_a0_swing [expr {min([dc_gain $record gain_pos $file_name], [dc_gain $record gain_neg $file_name])}]
  set gate1 [capacitance $record iin vin 5e6 $file_name]
  dict set p ota1_cpin [expr {$gate1 + $summing_parasitic}]

  lassign [run_deck model_ota1_step $folder] deck_folder
  set file_name [file join $deck_folder ota_step.txt]
  set wave [read_wave $file_name time]
  set up [slew_rate $wave vout 100e-9 100e-9 $file_name]
  set down [slew_rate $wave vout 1.105e-6 100e-9 $file_name]
  dict set p ota1_i0 [expr {0.5 * ($up + $down) * $cc}]
  dict set p ota1_vos 0.0

  # OFFSET AT THE STORED CODE
  # Only the agreement bench asks for it, since its transistors run at code 16.
  if {$with_offset} {
    lassign [run_deck model_offset $folder] deck_folder log
    set drift_mv [offset::drift_mv [log_value $log v_a model_offset] [log_value $log v_b model_offset]]
    dict set p ota1_vos [expr {$drift_mv * 1e-3}]
    dict set f ota1_vos_code16_mv $drift_mv
  }

  # OTA2
  lassign [run_deck model_ota2 $folder] deck_folder
  set file_name [file join $deck_folder ota_ac.txt]
  set record [loopgain::read_record $file_name]
  set cc [dict get $p ota2_cc]
  dict set p ota2_gm [gm_from_gain $record gain $cc $file_name]
  dict set p ota2_a0 [dc_gain $record gain $file_name]
  dict set p ota2_cpin [capacitance $record iin vin 5e6 $file_name]
  set file_name [file join $deck_folder ota_step.txt]
  set wave [read_wave $file_name time]
  set up2 [slew_rate $wave vout 100e-9 100e-9 $file_name]
  set down2 [slew_rate $wave vout 1.105e-6 100e-9 $file_name]
  dict set p ota2_i0 [expr {0.5 * ($up2 + $down2) * $cc}]
  dict set p ota2_vos 0.0

  # OUTPUT SWING
  variable swing_fall_db
  lassign [run_deck model_swing $folder] deck_folder
  foreach ota {ota1 ota2} {
    set file_name [file join $deck_folder ${ota}_swing.txt]
    dict set p ${ota}_swing [output_swing [swing_points $file_name] $swing_fall_db $file_name]
  }

  # PHASES
  # The reference switches of phase 2 close on a gate edge of about 50 ns, which
  # counts here as a step at its middle, so phase 2 loses 25 ns.
  lassign [run_deck model_clock $folder] deck_folder log
  set p1d [log_value $log p1d_width_ns model_clock]
  set p2d [log_value $log p2d_width_ns model_clock]
  dict set p t_usable1 [expr {$p1d * 1e-9}]
  dict set p t_usable2 [expr {($p2d - 25.0) * 1e-9}]
  dict set p vref 0.8
  dict set p fs 2.56e6

  # NOISE ESTIMATE
  # From .noise on held phases, since ngspice has no periodic noise analysis.
  # Integrator 1: ota1 and the phase-2 switches as seen at the summing node,
  # plus the kT/C that phase 1 leaves on Cs1 on each side. Integrator 2 is the
  # kT/C of Cs2, both sides and phases, and is not simulated.
  lassign [run_deck model_noise $folder] deck_folder
  set file_name [file join $deck_folder noise_ota.txt]
  lassign [ota_noise [loopgain::read_record $file_name] $file_name] phase2 flicker
  set file_name [file join $deck_folder noise_cs_phase1.txt]
  set ktc1 [total_noise [loopgain::read_record $file_name] across $file_name]
  set file_name [file join $deck_folder noise_cs_phase2.txt]
  set cs_phase2 [total_noise [loopgain::read_record $file_name] across $file_name]
  set noise1 [expr {sqrt($phase2 ** 2 + 2.0 * $ktc1 ** 2)}]
  set noise2 [expr {sqrt(4.0 * $k_boltzmann * $kelvin / [dict get $p cs2])}]
  if {$noiseless} {
    dict set p noise1_rms 0.0
    dict set p noise2_rms 0.0
  } else {
    dict set p noise1_rms $noise1
    dict set p noise2_rms $noise2
  }
  dict set p temp_c $temp_c
  dict set p corner $corner

  # FIGURES
  foreach ota {ota1 ota2} {
    dict set f ${ota}_gm_us [expr {[dict get $p ${ota}_gm] * 1e6}]
    dict set f ${ota}_i0_ua [expr {[dict get $p ${ota}_i0] * 1e6}]
    dict set f ${ota}_von_mv [expr {[dict get $p ${ota}_i0] / [dict get $p ${ota}_gm] * 1e3}]
    dict set f ${ota}_a0_db [expr {20.0 * log10([dict get $p ${ota}_a0])}]
    if {$ota eq "ota1"} { dict set f ota1_a0_swing_db [expr {20.0 * log10([dict get $p ota1_a0_swing])}] }
    dict set f ${ota}_cc_pf [expr {[dict get $p ${ota}_cc] * 1e12}]
    dict set f ${ota}_cpin_pf [expr {[dict get $p ${ota}_cpin] * 1e12}]
    dict set f ${ota}_cpout_pf [expr {[dict get $p ${ota}_cpout] * 1e12}]
    dict set f ${ota}_swing_v [dict get $p ${ota}_swing]
  }
  dict set f ota1_slew_up_v_per_us [expr {$up * 1e-6}]
  dict set f ota1_slew_down_v_per_us [expr {$down * 1e-6}]
  dict set f ota1_gate_pf [expr {$gate1 * 1e12}]
  dict set f summing_node_parasitic_pf [expr {$summing_parasitic * 1e12}]
  foreach name {cs1 ci1 cs2 cd2 ci2} { dict set f ${name}_pf [expr {[dict get $p $name] * 1e12}] }
  dict set f ccomp_ff [expr {[dict get $p ccomp] * 1e15}]
  dict set f t_usable1_ns [expr {[dict get $p t_usable1] * 1e9}]
  dict set f t_usable2_ns [expr {[dict get $p t_usable2] * 1e9}]
  dict set f noise1_phase2_estimate_uv [expr {$phase2 * 1e6}]
  dict set f noise1_flicker_estimate_uv [expr {$flicker * 1e6}]
  dict set f noise1_ktc_phase1_estimate_uv [expr {$ktc1 * 1e6}]
  dict set f noise1_cs1_phase2_estimate_uv [expr {$cs_phase2 * 1e6}]
  dict set f ktc_cs1_uv [expr {sqrt($k_boltzmann * $kelvin / [dict get $p cs1]) * 1e6}]
  dict set f noise1_estimate_uv [expr {$noise1 * 1e6}]
  dict set f noise2_estimate_uv [expr {$noise2 * 1e6}]
  list $p $f
}

proc model_params::corner_values {} {
  foreach name {SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
  }
  list $::env(SIGNOFF_CORNER) [values::number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
}

# Writes the parameter file of the run's corner and returns the figures
proc model_params::make {file_name {noiseless 0} {with_offset 0}} {
  environment
  lassign [corner_values] corner temp_c
  set folder [file join $::env(SIGNOFF_DIR) blocks]
  file mkdir $folder
  lassign [measure $folder $corner $temp_c $noiseless $with_offset] parameters figures
  variable root
  if {[catch {provenance::commit $root} commit]} { set commit "unknown, outside a git work tree" }
  set comments [list "Generated by scripts/model_params.tcl from block simulations at $corner." \
                    "Run [string map [list $root/ {}] $::env(SIGNOFF_DIR)] at commit $commit." \
                    "noise1_rms and noise2_rms are estimates from .noise on held phases."]
  if {$noiseless} { lappend comments "Noise is left out, as the transistor transient has none." }
  write_parameters $file_name $parameters $comments
  return $figures
}

proc model_params::main {arguments} {
  set noiseless 0
  set out {}
  foreach {name value} $arguments {
    switch -- $name {
      -out { set out $value }
      -noiseless { set noiseless [string is true -strict $value] }
      default { error "unknown option $name" }
    }
  }
  if {$out eq ""} { error "usage: model_params.tcl -out FILE \[-noiseless 1\]" }
  dict for {name value} [make $out $noiseless] { values::emit $name $value }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run model_params { model_params::main $argv }
}
