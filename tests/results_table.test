source [file join [file dirname [info script]] common.tcl]
source [file join $scripts results_table.tcl]

set demo [file join $cases results_table]
set variants {}

# A copy of the demo case with one file replaced, as the root of a run
proc variant {name args} {
  set root [file join [temporaryDirectory] $name]
  lappend ::variants $root
  file delete -force $root
  file copy $::demo $root
  foreach {path text} $args {
    set file_name [file join $root $path]
    if {$text eq "DELETE"} {
      file delete $file_name
      continue
    }
    set channel [open $file_name w]
    puts -nonewline $channel $text
    close $channel
  }
  return $root
}

proc table {root args} {
  run_script results_table.tcl -root $root {*}$args - signoff/demo.toml run/demo
}

proc read_case {path} {
  set channel [open [file join $::demo $path] r]
  set text [read $channel]
  close $channel
  return $text
}

# KNOWN ANSWER
# The worst and its corner come from table.md, the typical figure is the one at tt
# (listed first for ota_gain and last for sndr), and the status is the report's.
set expected {
| Configuration | Verdict | Checks |
|---|---|---|
| demo | SIGNOFF FAIL | spec fail, faults pass |

Rows of the specification:

| Configuration | Row | Limit | Worst | At | Typical (tt) | Source | Status |
|---|---|---|---|---|---|---|---|
| demo | ota_gain | at least 60 dB | 61.4 dB | ss_cold | 65.2 dB | extracted | met |
| demo | residual_offset | at most 2 mV | 2.3 mV | ss_cold sample 2 | not run at tt | schematic | pending |
| demo | sndr | at least 72 dB | 78.8 dB | ff_hot | 79.5 dB | model | met |
| demo | sndr_stretch | at least 78 dB | 78.8 dB | ff_hot | 79.5 dB | model | met (stretch) |

Project rows:

| Configuration | Row | Limit | Worst | At | Typical (tt) | Source | Status |
|---|---|---|---|---|---|---|---|
| demo | step_linearity | -0.1 to 0.1% | -0.05% | ss_cold gate_wire=30f temp=85 | 0.012% | extracted | met |
| demo | comparator_time | at most 50 ns | 55 ns | tt | 55 ns | schematic | missed |
}

test table-1 {every row of the demo run} -body {
  set result [table $demo]
  list [dict get $result status] [join [lrange [split [dict get $result out] \n] 2 end] \n]
} -result [list 0 [string trim $expected \n]]

test table-2 {the first line names the script, the commit and the run} -body {
  set first [lindex [split [dict get [table $demo] out] \n] 0]
  set named [lindex [split [dict get [table $demo -run "CI run of 1234abc"] out] \n] 0]
  list [regexp {^Made by scripts/results_table\.tcl at [0-9a-f]{7,}(-dirty)? from the signoff output in run/demo\.$} $first] \
      [regexp { from CI run of 1234abc\.$} $named]
} -result {1 1}

test table-3 {written to a file} -body {
  set output [file join [temporaryDirectory] results.md]
  file delete $output
  set result [run_script results_table.tcl -root $demo $output signoff/demo.toml run/demo]
  set channel [open $output r]
  set text [read $channel]
  close $channel
  list [dict get $result status] [string match "*| demo | sndr | at least 72 dB | 78.8 dB | ff_hot |*" $text]
} -result {0 1}

# PIECES
test typical-1 {the tt value in either order, several as a range} -body {
  list [results::typical {{ss_cold 1} {ff_hot 3} {tt 2}} dB] \
      [results::typical {{tt 2} {ss_cold 1} {ff_hot 3}} dB] \
      [results::typical {{tt 0.5} {ss_cold 1} {tt 0.25}} mV] \
      [results::typical {{ss_cold 1} {{tt temp=85} 2}} dB]
} -result {{2 dB} {2 dB} {0.25 to 0.5 mV} {not run at tt}}

test limit-1 {one-sided, two-sided and none} -body {
  list [results::limit {min 60 unit dB}] [results::limit {max 0.70 unit mW}] \
      [results::limit {min -0.1 max 0.1 unit %}] [results::limit {stretch true unit mV}] \
      [results::limit {max 0}]
} -result {{at least 60 dB} {at most 0.70 mW} {-0.1 to 0.1%} {none, reported} {at most 0}}

test status-1 {a pending row stays pending whatever its item says} -body {
  set report {checks {spec {items {{name a status fail pending why} {name b status pass pending why} {name c status fail} {name d status error}} notes {}}}}
  lmap row {a b c d} { results::status $report $row 0 report.json }
} -result {pending pending missed error}

test status-2 {a stretch row from its note} -body {
  set report {checks {spec {items {} notes {{stretch row s2, missed: 70 dB (at least 78) at tt} {stretch row s, measured: 0.7 mV at ss_cold}}}}}
  list [results::status $report s 1 report.json] [results::status $report s2 1 report.json]
} -result {{measured (stretch)} {missed (stretch)}}

test json-1 {nested objects, arrays, escapes and numbers} -body {
  set found [results::json_dict {{"a": [1, -2.5e-3, true, null], "b": {"c": "x \"y\" \\ \/ \u00b5"}, "d": []}}]
  list [dict get $found a] [dict get $found b c] [dict get $found d]
} -result [list {1 -2.5e-3 true null} "x \"y\" \\ / \u00b5" {}]

test toml-1 {strings with a hash, arrays over two lines, inline tables} -body {
  set file_name [write_file demo.toml "name = \"a # b\" # comment\nlist = \[\"x\",\n  \"y\"\]\nat = {temp = 85}\n\[\[spec\]\]\nname = \"r\"\n"]
  set entries [results::read_toml $file_name]
  list [dict get [lindex $entries 0 1] name] [dict get [lindex $entries 0 1] list] \
      [dict get [lindex $entries 0 1] at] [lindex $entries 1 0] [dict get [lindex $entries 1 1] name]
} -result {{a # b} {x y} {{temp = 85}} spec r}

# REFUSED INPUTS
test refuse-1 {a missing report, table or value file} -body {
  list [refused [table [variant no_report run/demo/report.json DELETE]]] \
      [refused [table [variant no_table run/demo/spec/table.md DELETE]]] \
      [refused [table [variant no_values run/demo/spec/values.csv DELETE]]] \
      [refused [run_script results_table.tcl -root $demo - signoff/demo.toml run/none]]
} -result {1 1 1 1}

test refuse-2 {garbled values, table lines and JSON} -body {
  set values [read_case run/demo/spec/values.csv]
  set table [read_case run/demo/spec/table.md]
  set report [read_case run/demo/report.json]
  list [refused [table [variant bad_value run/demo/spec/values.csv [string map {61.4 61,4} $values]]]] \
      [refused [table [variant bad_number run/demo/spec/values.csv [string map {,65.2, ,6S.2,} $values]]]] \
      [refused [table [variant bad_header run/demo/spec/values.csv [string map {row,where row;where} $values]]]] \
      [refused [table [variant bad_worst run/demo/spec/table.md [string map {"| 61.4 | dB" "| n/a | dB"} $table]]]] \
      [refused [table [variant cut_json run/demo/report.json [string range $report 0 end-20]]]]
} -result {1 1 1 1 1}

test refuse-3 {a row that the output does not hold} -body {
  set table [read_case run/demo/spec/table.md]
  set values [read_case run/demo/spec/values.csv]
  set report [read_case run/demo/report.json]
  set no_gain [join [lsearch -all -inline -not -glob [split $values \n] ota_gain,*] \n]
  list [refused [table [variant no_row run/demo/spec/table.md [string map {"| OTA DC gain |" "| OTA gain |"} $table]]]] \
      [refused [table [variant no_values_of_row run/demo/spec/values.csv $no_gain]]] \
      [refused [table [variant no_item run/demo/report.json [string map {"\"name\": \"sndr\"" "\"name\": \"snr\""} $report]]]] \
      [refused [table [variant no_note run/demo/report.json [string map {"stretch row sndr_stretch" "stretch row other"} $report]]]]
} -result {1 1 1 1}

test refuse-4 {a configuration that cannot be read or placed} -body {
  set config [read_case signoff/demo.toml]
  list [refused [table [variant bad_toml signoff/demo.toml "$config\nthis line = is not toml = at all\n"]]] \
      [refused [table [variant open_array signoff/demo.toml "$config\nlist = \[\"a\",\n"]]] \
      [refused [table [variant no_limits signoff/demo.limits.toml DELETE]]] \
      [refused [table [variant new_command signoff/demo.toml [string map {sndr_model sndr_sim} $config]]]] \
      [refused [table [variant no_cells run/demo/spec/block/tt/cells.spice DELETE]]]
} -result {1 1 1 1 1}

test refuse-5 {usage} -body {
  list [refused [run_script results_table.tcl -]] \
      [refused [run_script results_table.tcl - signoff/demo.toml]] \
      [refused [run_script results_table.tcl -colour red - signoff/demo.toml run/demo]]
} -result {1 1 1}

file delete -force {*}$variants [file join [temporaryDirectory] results.md] [file join [temporaryDirectory] demo.toml]
finish
