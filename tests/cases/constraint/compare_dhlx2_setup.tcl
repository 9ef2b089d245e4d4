#!/usr/bin/env tclsh
# Checks one point of DHLx2's setup_falling rise table with the hand-written
# deck dhlx2_setup.sp: 3 ps above the table value the latch must capture D,
# and 3 ps below it must not. A table off by a factor of 2, or taken from the
# other edge, fails one of the two.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

set cell DHLx2_ASAP7_75t_R
set lib [expr {[llength $argv] ? [lindex $argv 0] : [file join $root lib fresh]}]
set data_slew 10
set clock_slew 80

# table value at the point
source [file join $root tests cases hand_deck.tcl]
set value [hand_table_entry "constraint hand check" $lib $cell setup_falling rise_constraint $data_slew $clock_slew]

# hand deck run
set log [hand_deck_run $root $cell [file join $here dhlx2_setup.sp] setup_dhlx2 \
    [dict create offset.inc ".param table_offset=[format %.4f $value]p\n"]]
set runs [dict create]
foreach line [split $log \n] {
    if {[regexp {^(ample|above|below) vend (\S+) dq ?(\S*)$} $line -> name vend dq]} {
        dict set runs $name [list $vend $dq]
    }
}
foreach name {ample above below} {
    if {![dict exists $runs $name]} { puts "constraint hand check: the hand deck printed no $name result"; exit 1 }
}

# latch_setup pass test: Q ends within 10 % of VDD and the D-to-Q delay is at
# most 1.1 times that of the ample case
proc passes {run reference} {
    lassign $run vend dq
    if {abs($vend - 0.7) > 0.07} { return 0 }
    if {![string is double -strict $dq]} { return 0 }
    return [expr {$dq <= 1.1 * $reference}]
}
lassign [dict get $runs ample] vend reference
if {![passes [list $vend $reference] $reference]} {
    puts "constraint hand check: the ample case does not capture D"; exit 1
}
set above [passes [dict get $runs above] $reference]
set below [passes [dict get $runs below] $reference]
puts [format "constraint hand check: table %.3f ps at D %s ps, CLK %s ps; 3 ps above %s, 3 ps below %s" \
    $value $data_slew $clock_slew [expr {$above ? "passes" : "fails"}] [expr {$below ? "passes" : "fails"}]]
exit [expr {!$above || $below}]
