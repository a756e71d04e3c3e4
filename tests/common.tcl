package require tcltest 2
namespace import tcltest::*

set here [file normalize [file dirname [info script]]]
set scripts [file normalize [file join $here .. scripts]]
set cases [file join $here cases]

configure -tmpdir [file join $here .. build measure_test]
file mkdir [temporaryDirectory]

# RUNNING A SCRIPT
proc run_script {name args} {
  set error_file [file join [temporaryDirectory] stderr.txt]
  set status 0
  set script [file join $::scripts $name]
  if {[catch {exec [info nameofexecutable] $script {*}$args 2> $error_file} out options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
      set status [lindex $code 2]
      regsub {\n?child process exited abnormally$} $out "" out
    } else {
      set status -1
    }
  }
  set channel [open $error_file r]
  set err [read $channel]
  close $channel
  return [dict create status $status out $out err $err]
}

proc figures {result} {
  if {[dict get $result status] != 0} {
    return -code error "script failed: [dict get $result err]"
  }
  set values [dict create]
  foreach line [split [dict get $result out] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
  }
  return $values
}

# A refused input prints no figure, says why on stderr and exits non-zero
proc refused {result} {
  expr {[dict get $result status] != 0 && [string trim [dict get $result out]] eq ""
        && [string trim [dict get $result err]] ne ""}
}

proc near {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance}
}

proc write_file {name text} {
  set file_name [file join [temporaryDirectory] $name]
  set channel [open $file_name w]
  puts -nonewline $channel $text
  close $channel
  return $file_name
}

# LISTED MISSES
# A case that our script still gets wrong stays in the file, named here with
# the reason. It is run and reported, and does not fail the suite.
set misses [dict create]

proc miss {name reason} {
  dict set ::misses $name $reason
}

proc finish {} {
  set listed 0
  foreach name $::failures {
    if {[dict exists $::misses $name]} {
      puts "MISS $name: [dict get $::misses $name]"
      incr listed
    }
  }
  foreach name [dict keys $::misses] {
    if {$name ni $::failures} { puts "listed miss $name now passes: take it off the list" }
  }
  set hard [expr {$::tcltest::numTests(Failed) - $listed}]
  file delete {*}[glob -nocomplain -directory [temporaryDirectory] *.txt *.log]
  cleanupTests
  exit [expr {$hard > 0}]
}

# tcltest keeps no list of the failed names, so the result check records them
set failures {}
proc check_and_record {expected actual} {
  set same [expr {$expected eq $actual}]
  if {!$same} { lappend ::failures $::current_test }
  return $same
}
customMatch record check_and_record
rename test tcltest_test
proc test {name description args} {
  set ::current_test $name
  uplevel 1 [list tcltest_test $name $description -match record {*}$args]
}
