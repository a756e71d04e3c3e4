#!/usr/bin/env tclsh

source [file join [file dirname [info script]] values.tcl]
source [file join [file dirname [info script]] provenance.tcl]

namespace eval search_yield {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable names {ota1_offset_mv trim_step_mv int1_reset_mv int2_reset_mv ota2_offset_mv comparator_offset_mv}
  variable limit_mv 2.0             ;# residual offset after calibration, the specification's limit
  variable budget_reset_mv 0.3      ;# reset state at release, the integrator budget
}

# SPREADS
# One line a spread: NAME gauss MEAN SIGMA, or NAME samples V1 V2 ..., in mV,
# with a comment after it that names its source. Samples give their mean and
# standard deviation. Returns a dict of name to {mean sigma source}.
proc search_yield::read_spreads {file_name} {
  variable names
  set spreads [dict create]
  set line_number 0
  foreach line [split [values::read_text $file_name] \n] {
    incr line_number
    if {[regexp {^\s*(#.*)?$} $line]} continue
    set what "$file_name line $line_number"
    if {![regexp {^([^#]*)#\s*(.*\S)\s*$} $line -> body source]} { error "$what names no source" }
    set words [regexp -all -inline {\S+} $body]
    set name [lindex $words 0]
    set kind [lindex $words 1]
    set numbers [lmap word [lrange $words 2 end] { values::number $word $what }]
    if {$name ni $names} { error "$what: unknown spread '$name'" }
    if {[dict exists $spreads $name]} { error "$what: $name is given twice" }
    switch -- $kind {
      gauss {
        if {[llength $numbers] != 2} { error "$what: gauss takes a mean and a sigma" }
        lassign $numbers mean sigma
        if {$sigma < 0.0} { error "$what: sigma is negative" }
      }
      samples {
        if {[llength $numbers] < 2} { error "$what: samples needs at least two values" }
        set mean [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
        set sum 0.0
        foreach value $numbers { set sum [expr {$sum + ($value - $mean) ** 2}] }
        set sigma [expr {sqrt($sum / ([llength $numbers] - 1))}]
      }
      default { error "$what: '$kind' is neither gauss nor samples" }
    }
    dict set spreads $name [list $mean $sigma $source]
  }
  foreach name $names {
    if {![dict exists $spreads $name]} { error "$file_name has no $name" }
  }
  return $spreads
}

# DRAWS
# Tcl's own generator from a fixed seed, Box-Muller for the normal deviates,
# one deviate a spread in the order of names. Returns the rows, each the draw
# number and a value a spread.
proc search_yield::draw {spreads count seed} {
  variable names
  expr {srand($seed)}
  set pi [expr {acos(-1.0)}]
  set rows {}
  for {set index 1} {$index <= $count} {incr index} {
    set row [list $index]
    foreach name $names {
      lassign [dict get $spreads $name] mean sigma
      set deviate [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
      lappend row [expr {$mean + $sigma * $deviate}]
    }
    if {[lindex $row 2] <= 0.0} { error "draw $index has a trim step of [format %.3f [lindex $row 2]] mV" }
    lappend rows $row
  }
  return $rows
}

proc search_yield::write_draws {file_name rows} {
  variable names
  set lines [list "draw $names"]
  foreach row $rows {
    lappend lines [join [concat [lindex $row 0] [lmap value [lrange $row 1 end] { format %.6f $value }]]]
  }
  set channel [open $file_name w]
  puts $channel [join $lines \n]
  close $channel
}

# HARNESS
# One Icarus run of search_tb over every draw
proc search_yield::run {params draws_file results_file seed} {
  variable root
  set sources [lmap name {rtl/cal_ctrl.sv model/int_step.sv model/modulator.sv model/search_tb.sv} {
    file join $root $name
  }]
  set vvp [file rootname $results_file].vvp
  file delete $results_file
  exec iverilog -g2012 -s search_tb -o $vvp {*}$sources 2>@ stderr
  set log [exec vvp -n $vvp +params=$params +draws=$draws_file +out=$results_file +seed=$seed 2>@ stderr]
  if {[regexp -line {^.*(FATAL|ERROR|error).*$} $log line]} { error "search run failed: $line" }
}

# RESULTS
# The harness writes one row a draw: draw code nearest residual_mv
proc search_yield::read_results {file_name count} {
  set lines [split [string trim [values::read_text $file_name]] \n]
  if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {draw code nearest residual_mv}} {
    error "$file_name: the header is not 'draw code nearest residual_mv'"
  }
  set rows {}
  set row_number 1
  foreach line [lrange $lines 1 end] {
    incr row_number
    lassign [values::fields $file_name $line $row_number 4] index code nearest residual
    foreach value [list $index $code $nearest] {
      if {![string is integer -strict $value]} { error "$file_name line $row_number: '$value' is not an integer" }
    }
    if {$code < 0 || $code > 31 || $nearest < 0 || $nearest > 31} { error "$file_name line $row_number: a code outside 0 to 31" }
    lappend rows [list $index $code $nearest [values::number $residual "$file_name line $row_number"]]
  }
  if {[llength $rows] != $count} { error "$file_name holds [llength $rows] draws, expected $count" }
  return $rows
}

# STATISTICS
# Share of draws within the limit, the largest residual magnitude and its
# draw, and the draws whose code is not the nearest one.
proc search_yield::statistics {rows limit_mv} {
  if {[llength $rows] == 0} { error "no draws to count" }
  set within 0
  set worst -1.0
  set worst_draw {}
  set wrong 0
  set far 0
  foreach row $rows {
    lassign $row index code nearest residual
    if {abs($residual) <= $limit_mv} { incr within }
    if {abs($residual) > $worst} {
      set worst [expr {abs($residual)}]
      set worst_draw $index
    }
    if {$code != $nearest} { incr wrong }
    if {abs($code - $nearest) > 1} { incr far }
  }
  set count [llength $rows]
  dict create draws $count within $within yield [expr {double($within) / $count}] \
      worst_mv $worst worst_draw $worst_draw wrong $wrong far $far
}

# A set of ten samples, as the specification's calibration row counts them
proc search_yield::set_yield {yield {samples 10}} {
  expr {$yield ** $samples}
}

# RECORD
proc search_yield::record_section {title spreads result} {
  variable limit_mv
  set lines [list "## $title" "" "| Spread | Mean (mV) | Sigma (mV) | Source |" "|---|---|---|---|"]
  dict for {name spread} $spreads {
    lassign $spread mean sigma source
    lappend lines [format "| %s | %+.3f | %.3f | %s |" $name $mean $sigma $source]
  }
  lappend lines ""
  lappend lines "| Figure | Value |" "|---|---|"
  lappend lines [format "| Draws with a residual within %.0f mV | %d of %d (%.1f%%) |" $limit_mv \
                     [dict get $result within] [dict get $result draws] [expr {100.0 * [dict get $result yield]}]]
  lappend lines [format "| Sets of ten samples all within %.0f mV, estimated | %.1f%% |" $limit_mv \
                     [expr {100.0 * [set_yield [dict get $result yield]]}]]
  lappend lines [format "| Worst residual | %.3f mV (draw %s) |" [dict get $result worst_mv] [dict get $result worst_draw]]
  lappend lines [format "| Chosen code not the nearest | %d of %d |" [dict get $result wrong] [dict get $result draws]]
  lappend lines [format "| Chosen code two or more from the nearest | %d of %d |" [dict get $result far] [dict get $result draws]]
  lappend lines ""
  return $lines
}

proc search_yield::record {file_name params spreads_file commit count seed sections} {
  variable root
  variable limit_mv
  set relative [string map [list $root/ ""] $params]
  set lines {}
  lappend lines "This file is generated by `make search-yield` (scripts/search_yield.tcl running model/search_tb.sv in Icarus), so edit those and the spreads file, not this file."
  lappend lines ""
  lappend lines "# Offset search on the model"
  lappend lines ""
  lappend lines "We ran the controller (rtl/cal_ctrl.sv) around the real-number loop model once for each of $count draws (seed $seed) of the offsets and reset states below. Each draw takes ota1's offset before trim, the trim step, the states that both integrators are left at after a reset, ota2's offset and the comparator's offset from Gaussian spreads. The model also adds the thermal noise estimate of its parameter file every cycle, from the seed. The residual is the draw's offset less the trim at the chosen code, and the nearest code is the one with the smallest residual. Every figure here comes from the model, and the spreads come from transistor runs or records as listed."
  lappend lines ""
  lappend lines "The run was made at commit $commit, with the spreads of [string map [list $root/ ""] $spreads_file] and the model parameters of $relative, whose header reads:"
  lappend lines ""
  foreach comment [provenance::comments $params] { lappend lines "> $comment" }
  lappend lines ""
  foreach section $sections { lappend lines {*}$section }
  set channel [open $file_name w]
  puts $channel [join [lrange $lines 0 end-1] \n]
  close $channel
}

proc search_yield::scenario {spreads params folder name count seed} {
  variable limit_mv
  set draws_file [file join $folder ${name}_draws.txt]
  set results_file [file join $folder ${name}_results.txt]
  write_draws $draws_file [draw $spreads $count $seed]
  run $params $draws_file $results_file $seed
  statistics [read_results $results_file $count] $limit_mv
}

proc search_yield::main {arguments} {
  variable root
  variable budget_reset_mv
  set options [dict create -draws 1000 -seed 1 -out [file join $root build search_yield]]
  if {[llength $arguments] % 2 != 0} { error "options come in pairs: $arguments" }
  foreach {name value} $arguments {
    if {$name ni {-spreads -params -out -record -draws -seed}} { error "unknown option $name" }
    dict set options $name $value
  }
  foreach name {-spreads -params} {
    if {![dict exists $options $name]} { error "option $name is missing" }
  }
  set count [dict get $options -draws]
  set seed [dict get $options -seed]
  if {![string is integer -strict $count] || $count < 1} { error "-draws must be a positive integer" }
  if {![string is integer -strict $seed]} { error "-seed must be an integer" }
  set spreads_file [file normalize [dict get $options -spreads]]
  set params [file normalize [dict get $options -params]]
  if {![file exists $params]} { error "no parameter file $params" }
  set folder [file normalize [dict get $options -out]]
  file mkdir $folder
  set outputs {}
  if {[dict exists $options -record]} { lappend outputs [dict get $options -record] }
  set commit [provenance::commit $root $outputs]

  # AS GIVEN
  set spreads [read_spreads $spreads_file]
  set given [scenario $spreads $params $folder given $count $seed]
  set sections [list [record_section "Spreads as given" $spreads $given]]

  # RESET STATES AT THE BUDGET
  # The same draws with both reset states at a sigma of the budget about zero
  set budget $spreads
  foreach name {int1_reset_mv int2_reset_mv} {
    dict set budget $name [list 0.0 $budget_reset_mv "the integrator budget of [format %.1f $budget_reset_mv] mV at release, in place of the spread above"]
  }
  set at_budget [scenario $budget $params $folder budget $count $seed]
  lappend sections [record_section [format "Reset states at %.1f mV" $budget_reset_mv] $budget $at_budget]

  foreach {tag result} [list given $given budget $at_budget] {
    values::emit ${tag}_yield_pct [expr {100.0 * [dict get $result yield]}] %.2f
    values::emit ${tag}_worst_mv [dict get $result worst_mv] %.4f
    values::emit ${tag}_not_nearest [dict get $result wrong] %d
  }
  if {[dict exists $options -record]} {
    record [dict get $options -record] $params $spreads_file $commit $count $seed $sections
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run search_yield { search_yield::main $argv }
}
