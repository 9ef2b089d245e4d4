#!/usr/bin/env tclsh
# Hand check of one point of ICGx2's ENA hold_rising rise table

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
set value [hand_table_entry $prefix $lib $cell hold_rising rise_constraint $data_slew $clock_slew ENA !SE]

# hand deck run
set log [hand_deck_run $root $cell [file join $here icgx2_hold.sp] hold_icgx2 \
    [dict create offset.inc ".param table_offset=[format %.4f $value]p\n"]]
set runs [dict create]
foreach line [split $log \n] {
    if {[regexp {^(ample|above|below) gmax (\S+) node (\S+)$} $line -> name gmax node]} {
        dict set runs $name [dict create gmax $gmax node $node]
    }
}
foreach name {ample above below} {
    if {![dict exists $runs $name]} { hand_stop $prefix "the hand deck printed no $name result" }
    dict for {key level} [dict get $runs $name] {
        if {![string is double -strict $level]} { hand_stop $prefix "the hand deck gave no $key level in the $name copy" }
    }
}

# gate_block hold test: GCLK stays below 10 % of VDD over the whole window,
# and the latch node rises no more than 10 % of VDD above its peak in the
# ample copy. The rising CLK edge alone couples into the node, hence the
# ample copy as the floor.
set vdd 0.7
set band [expr {0.1 * $vdd * (1.0 + 1e-9)}]
set floor [expr {max([dict get $runs ample node], 0.0)}]
proc passes {run} {
    expr {[dict get $run gmax] <= $::band && [dict get $run node] - $::floor <= $::band}
}
if {![passes [dict get $runs ample]]} { hand_stop $prefix "the ample case lets the enable through" }
set above [passes [dict get $runs above]]
set below [passes [dict get $runs below]]

proc peaks {run} {
    format "GCLK %.1f mV, node %.1f mV" [expr {[dict get $run gmax] * 1e3}] [expr {[dict get $run node] * 1e3}]
}
set verdict [dict create 1 passes 0 fails]
set line [format "%s: table %.3f ps at ENA %s ps, CLK %s ps; ample %s (node limit %.1f mV); 3 ps above %s (%s); 3 ps below %s (%s)" \
    $prefix $value $data_slew $clock_slew [peaks [dict get $runs ample]] [expr {($floor + $band) * 1e3}] \
    [dict get $verdict $above] [peaks [dict get $runs above]] \
    [dict get $verdict $below] [peaks [dict get $runs below]]]
if {!$below && [dict get $runs below gmax] <= $band} { append line "; on GCLK alone 3 ps below would pass" }
puts $line
exit [expr {!$above || $below}]
