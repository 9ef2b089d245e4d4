#!/usr/bin/env tclsh
# Recomputes the derate line of INVx1 from the fresh and aged Liberty tables,
# read and divided here, and compares it with the SDC that gatewear derate wrote.
#
# tclsh derate_hand.tcl ?-fresh DIR? ?-aged DIR? ?-sdc FILE?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root tests cases hand_deck.tcl]
source [file join $here liberty_tables.tcl]
cd $root

set cell INVx1_ASAP7_75t_R
set options [hand_options "derate hand check" [dict create -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc] $argv]
proc stop {message} { hand_stop "derate hand check" $message }

set best 0.0
set where ""
foreach table {cell_rise cell_fall} {
    if {[catch {
        set before [liberty_table [file join [dict get $options -fresh] tt $cell.lib] $cell Y A $table]
        set after [liberty_table [file join [dict get $options -aged] tt $cell.lib] $cell Y A $table]
    } message]} { stop $message }
    foreach slew [lindex $before 0] row_before [lindex $before 2] row_after [lindex $after 2] {
        foreach load [lindex $before 1] value_before $row_before value_after $row_after {
            set ratio [expr {$value_after / $value_before}]
            if {$ratio > $best} { set best $ratio; set where "$table at $slew ps and $load fF" }
        }
    }
}

set sdc [dict get $options -sdc]
if {![file exists $sdc]} { stop "no SDC $sdc" }
set text [read [set channel [open $sdc]]][close $channel]
if {![regexp "set_timing_derate -late -cell_delay (\\S+) \\\[get_lib_cells \[A-Za-z0-9_\]+/$cell\\\]" $text -> written]} {
    stop "$sdc has no derate line for $cell"
}
if {![regexp "# $cell: A to Y (\\S+) at (\\S+) ps and (\\S+) fF" $text -> table slew load]} {
    stop "$sdc names no point for $cell"
}
set expected [expr {max($best, 1.0)}]
puts [format "derate hand check: %s: by hand %.6f (%s), SDC %s (%s at %s ps and %s fF)" \
    $cell $expected $where $written $table $slew $load]
if {abs($written - $expected) > 1e-4 * $expected || "$table at $slew ps and $load fF" ne $where} { stop "differs" }
puts "derate hand check: pass"
