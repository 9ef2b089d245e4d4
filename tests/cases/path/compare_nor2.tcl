#!/usr/bin/env tclsh
# Compares the NOR2xp33 A to Y rise entry at 40 ps and 1.44 fF with the
# hand-written deck nor2_a_rise.sp.
#
# tclsh compare_nor2.tcl ?-lib DIR? ?-table doubled|swapped?
#
# -table alters the table side, for discriminates.tcl: the entry doubled, or
# taken from the B to Y arc.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear
source [file join $root tests cases hand_deck.tcl]

set cell NOR2xp33_ASAP7_75t_R
set slew 40.0
set load 1.44
set limit_pct 2.0

set options [hand_options "path cell hand check" [dict create -lib [file join $root lib fresh] -table ""] $argv]
proc stop {message} { hand_stop "path cell hand check" $message }

set path [file join [dict get $options -lib] tt $cell.result]
if {[catch {gw::char::read_result $path $cell} result]} { stop $result }
set related [expr {[dict get $options -table] eq "swapped" ? "B" : "A"}]
set found ""
foreach timing [dict get $result timings] {
    if {[dict get $timing related_pin] eq $related && [dict get $timing pin] eq "Y"} { set found $timing }
}
if {$found eq ""} { stop "$cell has no arc from $related to Y" }
set table [dict get $found tables cell_rise]
if {[lsearch -real -exact [dict get $table index_1] $slew] < 0 || [lsearch -real -exact [dict get $table index_2] $load] < 0} {
    stop "$slew ps and $load fF is not a grid point of the table"
}
set entry [gw::table::lookup $table $slew $load]
if {[dict get $options -table] eq "doubled"} { set entry [expr {2.0 * $entry}] }

set log [hand_deck_run $root $cell [file join $here nor2_a_rise.sp] path_nor2]
if {![regexp {hand delay (\S+) before (\S+)} $log -> delay before] || ![gw::is_number $delay]} {
    stop "the hand-written deck gave no delay:\n[string range $log end-1500 end]"
}
if {$before > 0.07} { stop "Y was not low before the edge ($before V)" }
set delay [expr {$delay * 1e12}]
set error [expr {100.0 * ($entry - $delay) / $delay}]
puts [format "path cell hand check: %s %s to Y cell_rise at %g ps, %g fF: table %.3f ps, hand deck %.3f ps (%+.2f %%, limit %g %%)" \
    $cell $related $slew $load $entry $delay $error $limit_pct]
if {abs($error) > $limit_pct} { stop "differs" }
puts "path cell hand check: pass"
