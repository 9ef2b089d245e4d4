#!/usr/bin/env tclsh
# The hand check of the NOR2xp33 table point must fail when the entry is
# doubled and when it is taken from the other input.

set here [file dirname [file normalize [info script]]]
set missed 0
foreach {name arguments} {
    doubled {-table doubled}
    swapped {-table swapped}
} {
    set status [catch {exec tclsh [file join $here compare_nor2.tcl] {*}$arguments} output]
    foreach line [split $output \n] { puts "discrimination, $name: $line" }
    if {!$status} { incr missed }
}
puts "discrimination: $missed of 2 altered entries passed the path cell hand check"
exit [expr {$missed > 0}]
