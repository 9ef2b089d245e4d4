#!/usr/bin/env tclsh
# The hand check of one g, h pair must fail when the fit's pair is doubled and
# when the fit is read from the wrong edge, and the check of the traditional
# estimate must fail when the estimated increase is doubled.

set here [file dirname [file normalize [info script]]]
set aged [lindex $argv 0]
set extra [expr {$aged eq "" ? {} : [list -aged $aged]}]
set missed 0
foreach {name script arguments} {
    doubled     compare_pair.tcl {-pair doubled}
    edge        compare_pair.tcl {-edge cell_fall}
    traditional traditional.tcl  {-estimate doubled}
} {
    set status [catch {exec tclsh [file join $here $script] {*}$extra {*}$arguments} output]
    foreach line [split $output \n] { puts "discrimination, $name: $line" }
    if {!$status} { incr missed }
}
puts "discrimination: $missed of 3 altered comparisons passed"
exit [expr {$missed > 0}]
