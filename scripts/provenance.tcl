namespace eval provenance {}

# The commit of the work tree at root, with a note when tracked files other
# than the given outputs differ from it
proc provenance::commit {root {outputs {}}} {
  if {[catch {exec git -C $root rev-parse --short=7 HEAD 2>@1} hash]} {
    error "$root is not in a git work tree, so the record cannot name its commit"
  }
  set changed {}
  foreach line [split [exec git -C $root status --porcelain --untracked-files=no] \n] {
    set path [string range $line 3 end]
    if {$path ne "" && [file join $root $path] ni [lmap output $outputs { file normalize $output }]} {
      lappend changed $path
    }
  }
  if {[llength $changed]} { return "$hash with uncommitted changes to [join $changed {, }]" }
  return $hash
}

# The comment lines of a parameter file, which say where it was made
proc provenance::comments {file_name} {
  set lines {}
  foreach line [split [values::read_text $file_name] \n] {
    if {[regexp {^\s*#\s*(.*\S)} $line -> text]} { lappend lines $text }
  }
  return $lines
}
