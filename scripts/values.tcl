namespace eval values {}

# Plain decimal numbers only, since Tcl also takes NaN and Inf as doubles
proc values::is_number {value} {
  regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

proc values::number {value what} {
  if {![is_number $value]} { error "$what reads '$value', not a number" }
  return [expr {double($value)}]
}

# One row of a table, split into exactly count fields
proc values::fields {file_name line row_number count} {
  set fields [regexp -all -inline {\S+} $line]
  if {[llength $fields] != $count} {
    error "$file_name line $row_number: [llength $fields] fields, expected $count"
  }
  return $fields
}

proc values::read_text {file_name} {
  if {![file exists $file_name]} { error "no file $file_name" }
  set channel [open $file_name r]
  set text [read $channel]
  close $channel
  if {[string trim $text] eq ""} { error "$file_name is empty" }
  return $text
}

# LOG
# Every line "name = value ...", as print, echo and meas write it. A meas line may
# carry more words after the value (from= to=), so only the first word is taken.
# Values stay as printed here and are checked where a script asks for them.
proc values::read_log {file_name} {
  set found [dict create]
  foreach line [split [read_text $file_name] \n] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
      dict lappend found [string tolower $name] $value
    }
  }
  return $found
}

# Every value printed under a name, in order, which must be exactly count of them
proc values::all {found name count} {
  set name [string tolower $name]
  if {![dict exists $found $name]} { error "no value '$name' in the log" }
  set printed [dict get $found $name]
  if {[llength $printed] != $count} {
    error "'$name' is printed [llength $printed] times, expected $count"
  }
  set index 0
  lmap value $printed { number $value "'$name' ([incr index] of $count)" }
}

proc values::one {found name} {
  lindex [all $found $name 1] 0
}

proc values::emit {name value {format %.6g}} {
  puts [format "%s = $format" $name $value]
}

# The command-line wrapper of every script: errors go to stderr with exit 1
proc values::run {tag body} {
  if {[catch {uplevel 1 $body} message]} {
    puts stderr "$tag: $message"
    exit 1
  }
}
