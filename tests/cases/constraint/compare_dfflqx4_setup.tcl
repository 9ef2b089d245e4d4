#!/usr/bin/env tclsh
# Hand check of one point of DFFLQx4's setup_falling rise table

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

set cell DFFLQx4_ASAP7_75t_R
set lib [expr {[llength $argv] ? [lindex $argv 0] : [file join $root lib fresh]}]
set data_slew 10
set clock_slew 80

# table value at the point
source [file join $root tests cases hand_deck.tcl]
set value [hand_table_entry "constraint hand check" $lib $cell setup_falling rise_constraint $data_slew $clock_slew]

# hand deck run
set log [hand_deck_run $root $cell [file join $here dfflqx4_setup.sp] setup_dfflqx4 \
    [dict create offset.inc ".param table_offset=[format %.4f $value]p\n"]]
set runs [dict create]
foreach line [split $log \n] {
    if {[regexp {^(ample|above|below) written (\S+) vend (\S+) dq ?(\S*)$} $line -> name written vend dq]} {
        dict set runs $name [list $written $vend $dq]
    }
}
foreach name {ample above below} {
    if {![dict exists $runs $name]} { puts "constraint hand check: the hand deck printed no $name result"; exit 1 }
    if {abs([lindex [dict get $runs $name] 0]) > 0.07} {
        puts "constraint hand check: the first clock edge did not write Q low in the $name copy"; exit 1
    }
}

# flop_setup pass test: Q ends within 10 % of VDD of D and the CLK-to-Q delay
# is at most 1.1 times that of the ample case. 3 ps above the table value the
# copy must pass and 3 ps below it must fail, so a table off by a factor of 2,
# or taken from the other edge, fails one of the two.
proc passes {run reference} {
    lassign $run written vend dq
    if {abs($vend - 0.7) > 0.07} { return 0 }
    if {![string is double -strict $dq]} { return 0 }
    return [expr {$dq <= 1.1 * $reference}]
}
lassign [dict get $runs ample] written vend reference
if {![passes [dict get $runs ample] $reference]} {
    puts "constraint hand check: the ample case does not capture D"; exit 1
}
set above [passes [dict get $runs above] $reference]
set below [passes [dict get $runs below] $reference]
proc delay {run} {
    set dq [lindex $run 2]
    expr {[string is double -strict $dq] ? [format "%.2f ps" [expr {$dq * 1e12}]] : "none"}
}
puts [format "constraint hand check: table %.3f ps at D %s ps, CLK %s ps; ample delay %.2f ps; 3 ps above %s (delay %s), 3 ps below %s (delay %s)" \
    $value $data_slew $clock_slew [expr {$reference * 1e12}] \
    [expr {$above ? "passes" : "fails"}] [delay [dict get $runs above]] \
    [expr {$below ? "passes" : "fails"}] [delay [dict get $runs below]]]
exit [expr {!$above || $below}]
