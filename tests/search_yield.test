source [file join [file dirname [info script]] common.tcl]
source [file join $scripts search_yield.tcl]

set ideal [file join $cases model_params_ideal.txt]

proc refusal {body} {
  if {[catch {uplevel 1 $body} message]} { return refused }
  return accepted
}

# Spreads of the given means and sigmas, in the order of the names
proc spreads_file {name values} {
  set lines {}
  foreach spread $search_yield::names {mean sigma} $values {
    lappend lines "$spread gauss $mean $sigma   # typed for the test"
  }
  write_file $name [join $lines \n]\n
}

proc column_stats {rows column} {
  set values [lmap row $rows { lindex $row $column }]
  set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
  set sum 0.0
  foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
  list $mean [expr {sqrt($sum / ([llength $values] - 1))}]
}

# SPREADS
test spreads-1 {samples give their mean and standard deviation, gauss its own figures} -body {
  set file [write_file spreads.txt [join {
    "# a comment line"
    "ota1_offset_mv samples 1 2 3   # three samples"
    "trim_step_mv gauss 1.4 0.05    # typed"
    "int1_reset_mv samples -4.7 -4.2 5.5   # review"
    "int2_reset_mv gauss 0 4.5   # review, one sample"
    "ota2_offset_mv gauss 0 0.5   # ss_cold"
    "comparator_offset_mv gauss -0.5 1.8   # ss_cold"
  } \n]\n]
  set spreads [search_yield::read_spreads $file]
  lassign [dict get $spreads ota1_offset_mv] mean sigma source
  lassign [dict get $spreads int1_reset_mv] reset_mean reset_sigma
  list [near $mean 2.0 1e-12] [near $sigma 1.0 1e-12] $source \
      [near $reset_mean -1.1333 1e-4] [near $reset_sigma 5.7501 1e-4] \
      [lrange [dict get $spreads comparator_offset_mv] 0 1]
} -result {1 1 {three samples} 1 1 {-0.5 1.8}}

test spreads-2 {a spread without a source, unknown, twice, garbled, missing, with one sample or a negative sigma} -body {
  set good [split [string trim [values::read_text [spreads_file good.txt {0 0 1.4 0 0 0 0 0 0 0 0 0}]]] \n]
  set cases [list \
      [lreplace $good 0 0 "ota1_offset_mv gauss 0 0"] \
      [lreplace $good 0 0 "ota3_offset_mv gauss 0 0 # typed"] \
      [linsert $good 1 "ota1_offset_mv gauss 0 0 # typed"] \
      [lreplace $good 0 0 "ota1_offset_mv gauss 0 0x # typed"] \
      [lrange $good 1 end] \
      [lreplace $good 0 0 "ota1_offset_mv samples 0.5 # typed"] \
      [lreplace $good 0 0 "ota1_offset_mv gauss 0 -1 # typed"] \
      [lreplace $good 0 0 "ota1_offset_mv uniform 0 1 # typed"]]
  set results {}
  set index 0
  foreach lines $cases {
    set file [write_file bad_spreads_[incr index].txt [join $lines \n]\n]
    lappend results [refusal { search_yield::read_spreads $file }]
  }
  lappend results [refusal { search_yield::read_spreads [file join $cases no_such_spreads.txt] }]
} -result {refused refused refused refused refused refused refused refused refused}

# DRAWS
test draw-1 {zero sigma draws the mean, each column its own spread} -body {
  set spreads [search_yield::read_spreads [spreads_file zero.txt {3.3 0 1.4 0 -5 0 4.5 0 0.25 0 -1 0}]]
  set rows [search_yield::draw $spreads 3 1]
  list [llength $rows] [lindex $rows 2]
} -result {3 {3 3.3 1.4 -5.0 4.5 0.25 -1.0}}

# 4000 draws put each mean within 4 sigma/sqrt(4000) and each sigma within 5%.
test draw-2 {means and sigmas of many draws, unequal for every spread} -body {
  set values {0.1 0.4 1.47 0.02 -1.0 5.0 2.0 0.3 0.5 0.52 -0.4 1.8}
  set spreads [search_yield::read_spreads [spreads_file many.txt $values]]
  set rows [search_yield::draw $spreads 4000 7]
  set checks {}
  foreach {mean sigma} $values column {1 2 3 4 5 6} {
    lassign [column_stats $rows $column] drawn_mean drawn_sigma
    lappend checks [expr {[near $drawn_mean $mean [expr {4.0 * $sigma / sqrt(4000.0)}]]
                          && [near $drawn_sigma $sigma [expr {0.05 * $sigma}]]}]
  }
  return $checks
} -result {1 1 1 1 1 1}

test draw-3 {the seed fixes the draws, another seed moves them} -body {
  set spreads [search_yield::read_spreads [spreads_file seeded.txt {0 0.4 1.47 0.02 0 5 0 4 0 0.5 0 1.8}]]
  list [expr {[search_yield::draw $spreads 20 1] eq [search_yield::draw $spreads 20 1]}] \
      [expr {[search_yield::draw $spreads 20 1] eq [search_yield::draw $spreads 20 2]}]
} -result {1 0}

test draw-4 {a trim step drawn at or below zero is refused} -body {
  set spreads [search_yield::read_spreads [spreads_file negative.txt {0 0 -1.0 0 0 0 0 0 0 0 0 0}]]
  refusal { search_yield::draw $spreads 2 1 }
} -result refused

# STATISTICS
# Residuals 0.5, -2.5, 1.9 and -2.0 mV: three within 2 mV, the worst 2.5 mV in
# draw 2, codes off the nearest in draws 2 (by one) and 4 (by two).
set rows {{1 16 16 0.5} {2 14 15 -2.5} {3 17 17 1.9} {4 20 18 -2.0}}

test stats-1 {yield, worst residual and its draw, codes off the nearest} -body {
  set result [search_yield::statistics $rows 2.0]
  list [dict get $result within] [dict get $result yield] [dict get $result worst_mv] \
      [dict get $result worst_draw] [dict get $result wrong] [dict get $result far]
} -result {3 0.75 2.5 2 2 1}

test stats-2 {the worst is found in either order} -body {
  list [dict get [search_yield::statistics [lreverse $rows] 2.0] worst_draw] \
      [dict get [search_yield::statistics [lrange $rows 2 3] 2.0] worst_mv] \
      [dict get [search_yield::statistics [lreverse [lrange $rows 2 3]] 2.0] worst_mv]
} -result {2 2.0 2.0}

test stats-3 {a set of ten samples passes with the tenth power of the yield} -body {
  list [near [search_yield::set_yield 0.9] 0.3486784401 1e-9] [search_yield::set_yield 1.0]
} -result {1 1.0}

test stats-4 {no draws, or a garbled, short, out-of-range or headless result file is refused} -body {
  set header "draw code nearest residual_mv\n"
  list [refusal { search_yield::statistics {} 2.0 }] \
      [refusal { search_yield::read_results [write_file r1.txt "${header}1 16 16 0.5x\n"] 1 }] \
      [refusal { search_yield::read_results [write_file r2.txt "${header}1 16 16 0.5\n"] 2 }] \
      [refusal { search_yield::read_results [write_file r3.txt "${header}1 32 16 0.5\n"] 1 }] \
      [refusal { search_yield::read_results [write_file r4.txt "1 16 16 0.5\n"] 1 }] \
      [refusal { search_yield::read_results [write_file r5.txt "${header}1 16 0.5\n"] 1 }] \
      [refusal { search_yield::read_results [file join $cases no_such_results.txt] 1 }]
} -result {refused refused refused refused refused refused refused}

# HARNESS
# With every spread at zero, an offset of 3.3 mV and a 1.4 mV step the nearest
# code is 18 (residual -0.2 mV), and -6.95 mV lands on code 11 (-0.65 mV).
test harness-1 {no spread: the search on the model picks the nearest code} -body {
  set folder [file join [temporaryDirectory] search]
  file mkdir $folder
  set results {}
  foreach offset {3.3 -6.95} {
    set spreads [search_yield::read_spreads [spreads_file known.txt [list $offset 0 1.4 0 0 0 0 0 0 0 0 0]]]
    set result [search_yield::scenario $spreads $ideal $folder known 3 1]
    set row [lindex [search_yield::read_results [file join $folder known_results.txt] 3] end]
    lappend results [lindex $row 1] [lindex $row 2] [format %.3f [lindex $row 3]] [dict get $result wrong]
  }
  return $results
} -result {18 18 -0.200 0 11 11 -0.650 0}

# Integrator 2 sums a reset state of integrator 1 sixteen times, which moves the
# decision by about 0.28 of it. At 0.6 mV and a 5 mV reset state the search
# sees about 2.0 mV and keeps code 17 where 16 is nearest.
test harness-2 {a reset state of integrator 1 moves the chosen code} -body {
  set folder [file join [temporaryDirectory] search]
  set spreads [search_yield::read_spreads [spreads_file reset.txt {0.6 0 1.4 0 5 0 0 0 0 0 0 0}]]
  set result [search_yield::scenario $spreads $ideal $folder reset 2 1]
  set row [lindex [search_yield::read_results [file join $folder reset_results.txt] 2] end]
  list [lindex $row 1] [lindex $row 2] [dict get $result wrong]
} -result {17 16 2}

file delete -force [file join [temporaryDirectory] search]
finish
