#!/usr/bin/env tclsh
# The hand checks of the INVx1 derate line and of the OpenSTA arrivals must
# fail on altered inputs: the SDC's INVx1 ratio doubled, the aged INVx1
# cell_rise and cell_fall tables swapped, the SDC naming the other edge's
# point; the report's arrivals doubled, its stage edges swapped, and its rise
# and fall arrivals exchanged. The altered copies are written to
# build/flop2flop/discrimination.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join [file dirname $here] hand_deck.tcl]

set cell INVx1_ASAP7_75t_R
set sdc [file join $root lib age10y.sdc]
set aged [file join $root lib aged10y tt $cell.lib]
set report [file join $root build flop2flop fresh.log]
set folder [file join $root build flop2flop discrimination]

proc stop {message} {
    puts "discrimination: $message"
    exit 1
}

proc read_input {path} {
    if {![file exists $path]} { stop "no input $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_altered {name text} {
    set path [file join $::folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

file delete -force $folder

# SDC with the INVx1 ratio doubled
set text [read_input $sdc]
set pattern "(set_timing_derate -late -cell_delay )(\\S+)( \\\[get_lib_cells \[A-Za-z0-9_\]+/$cell\\\])"
if {![regexp $pattern $text -> - ratio]} { stop "$sdc has no derate line for $cell" }
set doubled_sdc [write_altered doubled.sdc \
    [regsub $pattern $text "\\1[format %.6f [expr {2.0 * $ratio}]]\\3"]]

# SDC naming the same point on the other edge
set pattern "(# $cell: A to Y )(cell_rise|cell_fall)( at )"
if {![regexp $pattern $text -> - table]} { stop "$sdc names no point for $cell" }
set other [expr {$table eq "cell_rise" ? "cell_fall" : "cell_rise"}]
set edge_sdc [write_altered edge.sdc [regsub $pattern $text "\\1$other\\3"]]

# aged Liberty with the INVx1 rise and fall delay tables swapped
set text [read_input $aged]
foreach table {cell_rise cell_fall} {
    set count [regexp -all "$table \\(" $text]
    if {$count != 1} { stop "$aged holds $count $table tables, expected the one of A to Y" }
}
write_altered [file join swapped tt $cell.lib] \
    [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $text]
set swapped_aged [file join $folder swapped]

# OpenSTA report altered line by line: arrivals doubled, stage edges swapped,
# and the arrivals of the two path reports exchanged
set text [read_input $report]
set arrival {^(\s+)([0-9.]+)(\s+data arrival time)$}
set row {^(\s*(?:[0-9.]+)?\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+ )([\^v])( \S+ \(.*)$}
set arrivals {}
foreach line [split $text \n] {
    if {[regexp $arrival $line -> - value]} { lappend arrivals $value }
}
if {[llength $arrivals] != 2} { stop "$report holds [llength $arrivals] of 2 arrivals" }
if {[lindex $arrivals 0] == [lindex $arrivals 1]} {
    stop "the rise and fall arrivals of $report are equal, so exchanging them alters nothing"
}
set doubled {}
set edges {}
set exchanged {}
set rows 0
set index 0
foreach line [split $text \n] {
    if {[regexp $arrival $line -> lead value rest]} {
        lappend doubled "$lead[format %.4f [expr {2.0 * $value}]]$rest"
        lappend edges $line
        lappend exchanged "$lead[lindex $arrivals [expr {1 - $index}]]$rest"
        incr index
    } elseif {[regexp $row $line -> head sense rest]} {
        lappend doubled $line
        lappend edges "$head[string map {^ v v ^} $sense]$rest"
        lappend exchanged $line
        incr rows
    } else {
        lappend doubled $line
        lappend edges $line
        lappend exchanged $line
    }
}
if {$rows == 0} { stop "$report holds no stage rows" }
set doubled_report [write_altered doubled.log [join $doubled \n]]
set edges_report [write_altered edges.log [join $edges \n]]
set exchanged_report [write_altered exchanged.log [join $exchanged \n]]

hand_altered $here [list \
    "derate ratio doubled"      derate_hand.tcl  [list -sdc $doubled_sdc] \
    "derate edge named"         derate_hand.tcl  [list -sdc $edge_sdc] \
    "derate tables swapped"     derate_hand.tcl  [list -aged $swapped_aged] \
    "arrivals doubled"          arrival_hand.tcl [list -report $doubled_report] \
    "stage edges swapped"       arrival_hand.tcl [list -report $edges_report] \
    "arrivals exchanged"        arrival_hand.tcl [list -report $exchanged_report] \
] "altered inputs of the derate and arrival hand checks"
