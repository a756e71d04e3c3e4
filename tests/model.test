source [file join [file dirname [info script]] common.tcl]

set ideal [file join $cases model_params_ideal.txt]
set typical [file join $cases model_params_tt.txt]

proc run_dir {name} { file join [temporaryDirectory] model $name }

proc read_lines {file_name} {
  set channel [open $file_name r]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  return $lines
}

proc sndr_of {dir} {
  dict get [figures [run_script sndr.tcl [file join $dir bits.txt] -osr 128]] sndr_db
}

# A parameter file with one line replaced, or with a line added
proc variant {name base pattern replacement} {
  set channel [open $base r]
  set text [read $channel]
  close $channel
  if {$pattern eq ""} {
    append text $replacement\n
  } elseif {![regsub -line "^$pattern\\s*=.*\$" $text $replacement text]} {
    error "no $pattern in $base"
  }
  write_file $name $text
}

# Second-order loop of the design in volts (a1 = b1 = 0.25, c2 = 0.5,
# d2 = 0.25, DAC at +-vref), as a drive file and the integrator-1 states
# after each phase 2.
proc write_drive {name inputs vref} {
  set x1 0.0
  set x2 0.0
  set lines {}
  set states {}
  foreach u $inputs {
    set y [expr {$x2 >= 0.0 ? 1 : -1}]
    lappend lines [format "%.9g %d" $u [expr {$y > 0}]]
    set x2 [expr {$x2 + 0.5 * $x1 - 0.25 * $y * $vref}]
    set x1 [expr {$x1 + 0.25 * ($u - $y * $vref)}]
    lappend states $x1
  }
  return [list [write_file $name [join $lines \n]\n] $states]
}

# IDEAL BLOCKS
# The behavioural loop gives 83.4 to 85.0 dB at -6 dBFS over tone bins 55 to
# 63 of 65,536, and the model 83.6 to 85.7 dB, so the band is 85 +- 2 dB.
test model-1 {ideal blocks give the SQNR of the ideal loop at -6 dBFS} -body {
  set dir [run_dir ideal]
  set run [figures [run_script model_run.tcl -params $ideal -cycles 65536 -out $dir]]
  set values [figures [run_script sndr.tcl [file join $dir bits.txt] -osr 128]]
  list [dict get $run tone_bin] [dict get $values tone_bin] \
      [near [dict get $values sndr_db] 85.0 2.0] [near [dict get $values signal_dbfs] -6.0 0.05]
} -result {59 59 1 1}

# Each phase 2 adds 0.25 (vin - vdac), with the DAC at +vref for a 1 and
# taken from the bit decided at the start of the same cycle, and phase 1
# leaves integrator 1 where phase 2 put it.
test model-2 {integrator 1 steps by a1 (vin - vdac) with the bit of its own cycle} -body {
  set dir [run_dir steps]
  figures [run_script model_run.tcl -params $ideal -cycles 256 -bin 3 -level -3 -out $dir]
  set bits [read_lines [file join $dir bits.txt]]
  set amplitude [expr {0.8 * pow(10.0, -3.0 / 20.0)}]
  set worst_step 0.0
  set worst_hold 0.0
  set previous 0.0
  foreach line [read_lines [file join $dir int1.txt]] bit $bits {
    lassign $line cycle after2 after1
    set vin [expr {$amplitude * sin(2.0 * acos(-1.0) * 3 * $cycle / 256.0)}]
    set vdac [expr {$bit ? 0.8 : -0.8}]
    set worst_step [expr {max($worst_step, abs($after2 - $after1 - 0.25 * ($vin - $vdac)))}]
    set worst_hold [expr {max($worst_hold, abs($after1 - $previous))}]
    set previous $after2
  }
  list [expr {$worst_step < 1e-5}] [expr {$worst_hold < 1e-5}] [llength $bits]
} -result {1 1 256}

# In drive mode the DAC follows the given bits, so integrator 1 follows the
# behavioural loop for every cycle, and the model's own bits match while
# the small gain error of a0 = 1e6 has not yet parted the two.
test model-3 {drive mode follows the given input and bits} -body {
  set inputs {}
  for {set k 0} {$k < 512} {incr k} { lappend inputs [expr {0.3 * sin(0.05 * $k) - 0.1}] }
  lassign [write_drive drive.txt $inputs 0.8] drive states
  set dir [run_dir drive]
  set run [figures [run_script model_run.tcl -params $ideal -cycles 512 -drive $drive -out $dir]]
  set worst 0.0
  foreach line [read_lines [file join $dir int1.txt]] state $states {
    set worst [expr {max($worst, abs([lindex $line 1] - $state))}]
  }
  set given [lmap line [read_lines $drive] { lindex $line 1 }]
  set own [read_lines [file join $dir bits.txt]]
  list [dict get $run mode] [expr {$worst < 1e-4}] [expr {[lrange $own 0 99] eq [lrange $given 0 99]}]
} -result {drive 1 1}

# OUTPUT LIMIT
# With the DAC held at +vref and no input, integrator 1 steps by -0.2 V a
# cycle, so it stops at a swing of 0.3 V in phase 2 of cycle 1 and holds
# there after both phases of the 30 cycles that follow.
test model-9 {integrator 1 stops at its swing when driven past it} -body {
  set limited [variant limited.txt $ideal ota1_swing "ota1_swing = 0.3"]
  set drive [write_file limit_drive.txt [string repeat "0 1\n" 32]]
  set dir [run_dir limited]
  figures [run_script model_run.tcl -params $limited -cycles 32 -drive $drive -out $dir]
  set largest 0.0
  set held 0
  foreach line [read_lines [file join $dir int1.txt]] {
    lassign $line cycle after2 after1
    set largest [expr {max($largest, abs($after2), abs($after1))}]
    if {$cycle >= 2 && abs($after2 + 0.3) < 1e-9 && abs($after1 + 0.3) < 1e-9} { incr held }
  }
  set first [lindex [read_lines [file join $dir int1.txt]] 0]
  list [expr {$largest <= 0.3 + 1e-12}] $held [near [lindex $first 1] -0.2 1e-6]
} -result {1 30 1}

# TYPICAL BLOCKS
# Hand-typed typical figures with kT/C noise: below the ideal loop by the
# noise and above the specification's 72 dB.
test model-4 {typical blocks give a plausible SNDR} -body {
  set dir [run_dir typical]
  figures [run_script model_run.tcl -params $typical -cycles 65536 -out $dir]
  set sndr [sndr_of $dir]
  expr {$sndr > 76.0 && $sndr < 84.0}
} -result 1

# Slewing distorts in odd orders. At 16,384 cycles the band holds 64 bins, and
# a tone in bin 13 (2.0 kHz) is clear of DC with its third harmonic in band.
test model-5 {a quarter of the first tail current makes integrator 1 slew, and the SNDR collapses} -body {
  set slow [variant slow.txt $typical ota1_i0 "ota1_i0 = 1.9e-6"]
  figures [run_script model_run.tcl -params $slow -cycles 16384 -bin 13 -out [run_dir slow]]
  figures [run_script model_run.tcl -params $typical -cycles 16384 -bin 13 -out [run_dir typical_short]]
  set slow_sndr [sndr_of [run_dir slow]]
  set typical_sndr [sndr_of [run_dir typical_short]]
  list [expr {$slow_sndr < 50.0}] [expr {$typical_sndr > 70.0}]
} -result {1 1}

test model-6 {noise follows the seed} -body {
  foreach seed {1 1 2} name {first again other} {
    figures [run_script model_run.tcl -params $typical -cycles 2048 -seed $seed -out [run_dir $name]]
    set record($name) [read_lines [file join [run_dir $name] bits.txt]]
  }
  list [expr {$record(first) eq $record(again)}] [expr {$record(first) eq $record(other)}]
} -result {1 0}

# REFUSED INPUTS
test model-7 {unknown, missing, repeated or garbled parameters} -body {
  set unknown [variant unknown.txt $ideal "" "ota3_gm = 1e-4"]
  set missing [variant missing.txt $ideal ota2_cpout ""]
  set twice [variant twice.txt $ideal "" "cs1 = 0.75e-12"]
  set garbled [variant garbled.txt $ideal ota1_a0 "ota1_a0 = 1e6x"]
  set nonsense [variant nonsense.txt $ideal ci1 "ci1 = -3e-12"]
  lmap file [list $unknown $missing $twice $garbled $nonsense [file join [temporaryDirectory] none.txt]] {
    refused [run_script model_run.tcl -params $file -cycles 64 -out [run_dir refused]]
  }
} -result {1 1 1 1 1 1}

test model-8 {short or garbled drive file, missing option} -body {
  lassign [write_drive short_drive.txt [lrepeat 40 0.0] 0.8] short
  set garbled [write_file garbled_drive.txt "[string repeat "0.1 1\n" 30]0.1 2\n[string repeat "0.1 0\n" 40]"]
  set word [write_file word_drive.txt "[string repeat "0.1 1\n" 30]0.1x 1\n[string repeat "0.1 0\n" 40]"]
  list [refused [run_script model_run.tcl -params $ideal -cycles 64 -drive $short -out [run_dir refused]]] \
      [refused [run_script model_run.tcl -params $ideal -cycles 64 -drive $garbled -out [run_dir refused]]] \
      [refused [run_script model_run.tcl -params $ideal -cycles 64 -drive $word -out [run_dir refused]]] \
      [refused [run_script model_run.tcl -params $ideal -out [run_dir refused]]]
} -result {1 1 1 1}

file delete -force [file join [temporaryDirectory] model]
finish
