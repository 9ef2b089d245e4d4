#!/usr/bin/env tclsh
# Runs every unit test file and ends with a plain tally line.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] tcl]
tcltest::configure -testdir $here -singleproc 1 {*}$argv
set total 0; set failed 0; set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 total total failed failed skipped skipped
    set total $numTests(Total)
    set failed $numTests(Failed)
    set skipped $numTests(Skipped)
}
# A test file that stops with an error while it is read counts as a failure.
set file_errors 0
rename ::source ::tcl_source
proc ::source {args} {
    if {[catch {uplevel 1 [list ::tcl_source {*}$args]} message options]} {
        if {[string match *.test [lindex $args end]]} { incr ::file_errors }
        return -options $options $message
    }
}
tcltest::runAllTests
incr failed $file_errors
set passed [expr {$total - $failed - $skipped + $file_errors}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
