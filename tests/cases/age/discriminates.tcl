#!/usr/bin/env tclsh
# The hand check of the aged DFFHQNx1 arc must fail when the hand deck's
# shifts are doubled, when they sit on the NMOS instead of the PMOS, and when
# the table's rise and fall entries are swapped.

set here [file dirname [file normalize [info script]]]
set missed 0
foreach {name arguments} {
    doubled {-hand doubled}
    nmos    {-hand nmos}
    swapped {-table swapped}
} {
    set status [catch {exec tclsh [file join $here compare_dffhqnx1.tcl] {*}$arguments} output]
    foreach line [split $output \n] { puts "discrimination, $name: $line" }
    if {!$status} { incr missed }
}
puts "discrimination: $missed of 3 altered comparisons passed the aged hand check"
exit [expr {$missed > 0}]
