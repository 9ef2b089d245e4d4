#!/usr/bin/env tclsh
# Hand check of one point of ICGx2's ENA setup_rising rise table

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

set cell ICGx2_ASAP7_75t_R
set lib [expr {[llength $argv] ? [lindex $argv 0] : [file join $root lib fresh]}]
set data_slew 10
set clock_slew 80
set prefix "constraint hand check"

# table value at the point
source [file join $root tests cases hand_deck.tcl]
set value [hand_table_entry $prefix $lib $cell setup_rising rise_constraint $data_slew $clock_slew ENA !SE]

# hand deck run
set log [hand_deck_run $root $cell [file join $here icgx2_setup.sp] setup_icgx2 \
    [dict create offset.inc ".param table_offset=[format %.4f $value]p\n"]]
set runs [dict create]
foreach line [split $log \n] {
    if {[regexp {^(ample|above|below) vend (\S+) gmax (\S+) dq ?(\S*) width ?(\S*)$} $line -> name vend gmax dq width]} {
        dict set runs $name [dict create vend $vend gmax $gmax dq $dq width $width]
    }
}
foreach name {ample above below} {
    if {![dict exists $runs $name]} { hand_stop $prefix "the hand deck printed no $name result" }
}

# gate_pass setup test: GCLK reaches 90 % of VDD and ends within 10 % of VDD
# of ground, with a CLK-to-GCLK delay at most 1.1 times and a high time at
# least 0.9 times those of the ample copy
set vdd 0.7
set band [expr {0.1 * $vdd * (1.0 + 1e-9)}]
proc passes {run reference} {
    if {[dict get $run gmax] < $::vdd - $::band || abs([dict get $run vend]) > $::band} { return 0 }
    foreach key {dq width} {
        if {![string is double -strict [dict get $run $key]]} { return 0 }
    }
    expr {[dict get $run dq] <= 1.1 * [dict get $reference dq]
        && [dict get $run width] >= 0.9 * [dict get $reference width]}
}
set reference [dict get $runs ample]
if {![passes $reference $reference]} { hand_stop $prefix "the ample case gives no whole GCLK pulse" }
set above [passes [dict get $runs above] $reference]
set below [passes [dict get $runs below] $reference]

proc pulse {run} {
    if {![string is double -strict [dict get $run dq]]} {
        return [format "no GCLK pulse, peak %.1f mV" [expr {[dict get $run gmax] * 1e3}]]
    }
    format "delay %.2f ps, high %.2f ps" [expr {[dict get $run dq] * 1e12}] [expr {[dict get $run width] * 1e12}]
}
set verdict [dict create 1 passes 0 fails]
puts [format "%s: table %.3f ps at ENA %s ps, CLK %s ps; ample %s (delay at most %.2f ps, high at least %.2f ps); 3 ps above %s (%s); 3 ps below %s (%s)" \
    $prefix $value $data_slew $clock_slew [pulse $reference] \
    [expr {1.1e12 * [dict get $reference dq]}] [expr {0.9e12 * [dict get $reference width]}] \
    [dict get $verdict $above] [pulse [dict get $runs above]] \
    [dict get $verdict $below] [pulse [dict get $runs below]]]
exit [expr {!$above || $below}]
