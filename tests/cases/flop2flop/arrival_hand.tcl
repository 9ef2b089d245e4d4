#!/usr/bin/env tclsh
# Recomputes the OpenSTA arrivals at capture/D of the fresh path check from the
# Liberty tables, with the slews and loads of OpenSTA's own report: each stage
# delay interpolated here, then summed.
#
# tclsh arrival_hand.tcl ?-fresh DIR? ?-report FILE?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root tests cases hand_deck.tcl]
source [file join $here liberty_tables.tcl]
cd $root

set options [hand_options "arrival hand check" [dict create -fresh lib/fresh -report build/flop2flop/f2f/fresh.log] $argv]
proc stop {message} { hand_stop "arrival hand check" $message }
set library [file join [dict get $options -fresh] tt]
set path [dict get $options -report]
if {![file exists $path]} { stop "no OpenSTA report $path (check_paths.tcl writes it)" }
set report [read [set channel [open $path]]][close $channel]

# stages: the output pin, the cell, the related pin, and the input pin whose slew drives it
set stages {
    launch/QN DFFHQNx1_ASAP7_75t_R QN CLK launch/CLK
    inv/Y     INVx1_ASAP7_75t_R    Y  A   inv/A
    nor2/Y    NOR2xp33_ASAP7_75t_R Y  A   nor2/A
}
set misses 0
set reports [regexp -all -inline {Startpoint:.*?data arrival time} $report]
if {[llength $reports] != 2} { stop "$path holds [llength $reports] of 2 path reports" }
foreach text $reports {
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([0-9.]+)?\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+) ([\^v]) (\S+) \(} $line -> cap slew delay time sense pin]} {
            dict set rows $pin [list $cap $slew $delay $time $sense]
        }
    }
    if {![regexp {([0-9.]+)\s+data arrival time} $text -> arrival]} { stop "no arrival in a report of $path" }
    set sum 0.0
    set parts {}
    foreach {output cell pin related input} $stages {
        foreach name [list $output $input] {
            if {![dict exists $rows $name]} { stop "the report has no row for $name" }
        }
        lassign [dict get $rows $output] cap slew delay time sense
        set input_slew [lindex [dict get $rows $input] 1]
        set table [expr {$sense eq "^" ? "cell_rise" : "cell_fall"}]
        if {[catch {liberty_table [file join $library $cell.lib] $cell $pin $related $table} found]} { stop $found }
        set value [liberty_lookup $found $input_slew $cap]
        set sum [expr {$sum + $value}]
        lappend parts [format "%s %s %.4f (OpenSTA %s)" $output $table $value $delay]
    }
    set edge [lindex [dict get $rows nor2/Y] 4]
    puts [format "arrival hand check: capture/D %s: by hand %.4f ps, OpenSTA %s ps; %s" \
        [expr {$edge eq "^" ? "rise" : "fall"}] $sum $arrival [join $parts {, }]]
    if {abs($sum - $arrival) > 0.01} { incr misses }
}
if {$misses} { stop "differs" }
puts "arrival hand check: pass"
