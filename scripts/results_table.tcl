#!/usr/bin/env tclsh

package require json
package require csv
source [file join [file dirname [info script]] values.tcl]

namespace eval results {
  # Command benches print figures that no netlist column describes.
  variable command_sources {
    sndr_model model
    model_agreement {model and extracted}
    controller_sim logic
    controller_flow flow
  }
  variable size_figures {area_um2 width_um height_um}
}

# TOML
# Only the forms that the configurations use: tables, arrays of tables, and
# key = value with strings, numbers, booleans, arrays and inline tables. An array or
# inline table may run over several lines. Anything else is refused.

# The text with every character inside a string replaced by a space, and whether a
# string is left open at its end
proc results::unquoted {text} {
  set masked ""
  set quoted 0
  set escaped 0
  foreach char [split $text ""] {
    if {$escaped} {
      set escaped 0
      append masked " "
    } elseif {$quoted && $char eq "\\"} {
      set escaped 1
      append masked " "
    } elseif {$char eq "\""} {
      set quoted [expr {!$quoted}]
      append masked " "
    } else {
      append masked [expr {$quoted ? " " : $char}]
    }
  }
  list $masked $quoted
}

proc results::strip_comment {line} {
  set index [string first # [lindex [unquoted $line] 0]]
  if {$index < 0} { return $line }
  string range $line 0 [expr {$index - 1}]
}

proc results::depth {text} {
  lassign [unquoted $text] masked quoted
  if {$quoted} { return -1 }
  set depth 0
  foreach char [split $masked ""] {
    if {$char in {[ \{}} {
      incr depth
    } elseif {$char in {] \}}} {
      incr depth -1
    }
  }
  return $depth
}

proc results::string_value {text where} {
  if {![regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
    error "$where: '$text' is not a string"
  }
  subst -nocommands -novariables $body
}

proc results::value {text where} {
  set text [string trim $text]
  if {[string index $text 0] eq "\""} { return [string_value $text $where] }
  if {$text in {true false}} { return $text }
  if {[values::is_number $text]} { return $text }
  if {[string index $text 0] eq "\[" && [string index $text end] eq "\]"} {
    set items {}
    foreach item [split [string range $text 1 end-1] ,] {
      if {[string trim $item] eq ""} continue
      lappend items [value $item $where]
    }
    return $items
  }
  if {[string index $text 0] eq "\{" && [string index $text end] eq "\}"} {
    return $text
  }
  error "$where: cannot read the value '$text'"
}

# A list of entries {table NAME keys DICT} in file order, for one file
proc results::read_toml {file_name} {
  set entries {}
  set table ""
  set keys [dict create]
  set pending ""
  set number 0
  foreach line [split [values::read_text $file_name] \n] {
    incr number
    set line [strip_comment $line]
    if {$pending ne ""} {
      append pending " " [string trim $line]
      if {[depth $pending] > 0} continue
      set line $pending
      set pending ""
    }
    set line [string trim $line]
    if {$line eq ""} continue
    set where "$file_name line $number"
    if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
      lappend entries [list $table $keys]
      set table $name
      set keys [dict create]
      continue
    }
    if {![regexp {^([\w.]+)\s*=\s*(.+)$} $line -> key text]} {
      error "$where: cannot read '$line'"
    }
    set level [depth $text]
    if {$level < 0} { error "$where: unterminated string" }
    if {$level > 0} {
      set pending $line
      continue
    }
    if {[dict exists $keys $key]} { error "$where: $key is set twice" }
    dict set keys $key [value $text $where]
  }
  if {$pending ne ""} { error "$file_name: an array or table is not closed" }
  lappend entries [list $table $keys]
  return $entries
}

# Rows and benches of a configuration and the files it includes. A row from a file
# that sets kind (the copy of the locked limits) is a row of the specification, any
# other is a project row.
proc results::read_config {root config} {
  set rows {}
  set benches [dict create]
  set queue [list $config]
  set seen {}
  while {[llength $queue] > 0} {
    set file_name [lindex $queue 0]
    set queue [lrange $queue 1 end]
    if {$file_name in $seen} continue
    lappend seen $file_name
    set entries [read_toml [file join $root $file_name]]
    set top [lindex $entries 0 1]
    set origin [expr {[dict exists $top kind] ? "specification" : "project"}]
    foreach entry $entries {
      lassign $entry table keys
      switch -- $table {
        "" {
          if {[dict exists $keys include]} {
            lappend queue {*}[dict get $keys include]
          }
        }
        spec {
          foreach key {name figure} {
            if {![dict exists $keys $key]} { error "$file_name: a \[\[spec\]\] entry has no $key" }
          }
          dict set keys origin $origin
          lappend rows $keys
        }
        bench {
          if {![dict exists $keys name]} { error "$file_name: a \[\[bench\]\] entry has no name" }
          dict set benches [dict get $keys name] $keys
        }
      }
    }
  }
  if {[llength $rows] == 0} { error "$config and its includes hold no \[\[spec\]\] row" }
  list $rows $benches
}

# SIGNOFF OUTPUT
# table.md is keyed by each row's about text, so the worst and its corner come from
# signoff's own pick.
proc results::cells {line} {
  set line [string trim $line]
  if {![regexp {^\|(.*)\|$} $line -> inner]} { return {} }
  set inner [string map {\\| \x01} $inner]
  lmap cell [split $inner |] { string trim [string map {\x01 |} $cell] }
}

proc results::read_table {file_name} {
  set lines [split [string trim [values::read_text $file_name]] \n]
  set header {Row Limit Worst Unit Where Least Greatest Status}
  if {[cells [lindex $lines 0]] ne $header} {
    error "$file_name does not start with the header [join $header { | }]"
  }
  set found [dict create]
  foreach line [lrange $lines 2 end] {
    set fields [cells $line]
    if {[llength $fields] != 8} { error "$file_name: cannot read '$line'" }
    lassign $fields about limit worst unit where
    if {[dict exists $found $about]} { error "$file_name: two rows read '$about'" }
    if {$worst ne "" && ![values::is_number $worst]} {
      error "$file_name: the worst of '$about' reads '$worst', not a number"
    }
    dict set found $about [list $worst $where]
  }
  return $found
}

# Every value of every row as {where value netlist}
proc results::read_values {file_name} {
  set lines [split [string trim [values::read_text $file_name]] \n]
  if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
    error "$file_name does not start with row,where,value,unit,netlist"
  }
  set found [dict create]
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set line [string trimright $line \r]
    if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
      error "$file_name line $number: cannot read '$line'"
    }
    lassign $fields row where value unit netlist
    values::number $value "$file_name line $number"
    dict lappend found $row [list $where $value $netlist]
  }
  return $found
}

# JSON
proc results::json_dict {text} {
  json::json2dict $text
}

proc results::read_report {file_name} {
  set text [values::read_text $file_name]
  if {[catch {json_dict $text} report]} { error "$file_name is not JSON: $report" }
  foreach key {name verdict checks} {
    if {![dict exists $report $key]} { error "$file_name has no $key" }
  }
  return $report
}

# STATUS
# Copied from the spec check of report.json. Stretch rows have no item there, only a
# note that starts "stretch row NAME, STATUS:".
proc results::status {report row stretch file_name} {
  if {![dict exists $report checks spec]} { error "$file_name has no spec check" }
  set check [dict get $report checks spec]
  if {$stretch} {
    foreach note [dict get $check notes] {
      if {[regexp {^stretch row (\S+), ([^:]+):} $note -> name word] && $name eq $row} {
        return "$word (stretch)"
      }
    }
    error "$file_name has no note on the stretch row $row"
  }
  set status ""
  foreach item [dict get $check items] {
    if {[dict get $item name] ne $row} continue
    if {$status ne ""} { error "$file_name has two items for the row $row" }
    if {[dict exists $item pending]} {
      set status pending
    } else {
      set status [dict get {pass met fail missed error error} [dict get $item status]]
    }
  }
  if {$status eq ""} { error "$file_name has no item for the row $row" }
  return $status
}

# SOURCE
# A deck bench ran on an extracted netlist when signoff put one into its cells.spice.
proc results::source {folder benches figure} {
  variable command_sources
  variable size_figures
  lassign [split $figure .] bench quantity
  if {![dict exists $benches $bench]} {
    if {$quantity in $size_figures} { return layout }
    error "no \[\[bench\]\] $bench for the figure $figure"
  }
  if {[dict exists $benches $bench command]} {
    if {![dict exists $command_sources $bench]} { error "no source is known for the command bench $bench" }
    return [dict get $command_sources $bench]
  }
  set netlists [glob -nocomplain [file join $folder spec $bench * cells.spice]]
  if {[llength $netlists] == 0} { error "no cells.spice of bench $bench under [file join $folder spec]" }
  foreach netlist $netlists {
    if {[regexp -line {^\* \S+, extracted by } [values::read_text $netlist]]} { return extracted }
  }
  return schematic
}

# FORMAT
# A key of a parsed entry as written, since expr would turn 0.70 into 0.7
proc results::key {entry name {default ""}} {
  if {[dict exists $entry $name]} { return [dict get $entry $name] }
  return $default
}

proc results::quantity {value unit} {
  if {$value eq ""} { return "no value" }
  set text [format %.5g $value]
  if {$unit eq "%" || $unit eq ""} { return $text$unit }
  return "$text $unit"
}

proc results::limit {row} {
  set unit [key $row unit]
  set spaced [expr {$unit in {"" %} ? $unit : " $unit"}]
  set low [key $row min]
  set high [key $row max]
  if {$low ne "" && $high ne ""} { return "$low to $high$spaced" }
  if {$low ne ""} { return "at least $low$spaced" }
  if {$high ne ""} { return "at most $high$spaced" }
  return "none, reported"
}

proc results::typical {values unit} {
  set numbers {}
  foreach entry $values {
    lassign $entry where value
    if {$where eq "tt"} { lappend numbers $value }
  }
  if {[llength $numbers] == 0} { return "not run at tt" }
  set numbers [lsort -real $numbers]
  if {[llength $numbers] == 1} { return [quantity [lindex $numbers 0] $unit] }
  return "[format %.5g [lindex $numbers 0]] to [quantity [lindex $numbers end] $unit]"
}

proc results::line {cells} {
  return "| [join [lmap cell $cells { string map {| \\|} $cell }] { | }] |"
}

# One configuration: its verdict line and the table lines of its rows by origin
proc results::configuration {root config folder} {
  lassign [read_config $root $config] rows benches
  set report_file [file join $folder report.json]
  set report [read_report $report_file]
  set worst [read_table [file join $folder spec table.md]]
  set measured [read_values [file join $folder spec values.csv]]
  set name [dict get $report name]

  set checks [lmap {check result} [dict get $report checks] { string cat "$check " [dict get $result status] }]
  set verdict [line [list $name "SIGNOFF [dict get $report verdict]" [join $checks {, }]]]

  set lines [dict create specification {} project {}]
  foreach row $rows {
    set row_name [dict get $row name]
    set unit [key $row unit]
    set about [key $row about $row_name]
    set stretch [expr {[key $row stretch false]}]
    if {![dict exists $worst $about]} { error "[file join $folder spec table.md] has no row '$about'" }
    lassign [dict get $worst $about] worst_value where
    set values [key $measured $row_name]
    if {$worst_value ne "" && [llength $values] == 0} {
      error "[file join $folder spec values.csv] has no value of $row_name"
    }
    dict lappend lines [dict get $row origin] [line [list $name $row_name [limit $row] \
        [quantity $worst_value $unit] $where [typical $values $unit] \
        [source $folder $benches [dict get $row figure]] \
        [status $report $row_name $stretch $report_file]]]
  }
  list $verdict [dict get $lines specification] [dict get $lines project]
}

proc results::main {arguments} {
  set root .
  set run ""
  while {[string match -* [lindex $arguments 0]] && [lindex $arguments 0] ne "-"} {
    set arguments [lassign $arguments option text]
    switch -- $option {
      -root { set root $text }
      -run { set run $text }
      default { error "unknown option $option" }
    }
  }
  set arguments [lassign $arguments output]
  if {$output eq "" || [llength $arguments] == 0 || [llength $arguments] % 2 != 0} {
    error "usage: results_table.tcl ?-root DIR? ?-run TEXT? OUTPUT.md CONFIG FOLDER ?CONFIG FOLDER ...?"
  }
  if {[catch {exec git -C $root describe --always --dirty} commit]} {
    error "cannot name the commit: $commit"
  }
  set folders [lmap {config folder} $arguments { set folder }]
  if {$run eq ""} { set run "the signoff output in [join $folders {, }]" }

  set verdicts {}
  set specification {}
  set project {}
  foreach {config folder} $arguments {
    lassign [configuration $root $config [file join $root $folder]] verdict rows extra
    lappend verdicts $verdict
    lappend specification {*}$rows
    lappend project {*}$extra
  }

  set header [list Configuration Row Limit Worst At "Typical (tt)" Source Status]
  set rule "|[string repeat ---| [llength $header]]"
  set text [list "Made by scripts/results_table.tcl at $commit from $run." ""]
  lappend text [line {Configuration Verdict Checks}] "|---|---|---|" {*}$verdicts ""
  lappend text "Rows of the specification:" "" [line $header] $rule {*}$specification
  if {[llength $project] > 0} {
    lappend text "" "Project rows:" "" [line $header] $rule {*}$project
  }
  set text [join $text \n]\n
  if {$output eq "-"} {
    puts -nonewline $text
  } else {
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  values::run results_table { results::main $argv }
}
