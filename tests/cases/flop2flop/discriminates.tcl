#!/usr/bin/env tclsh
# The hand checks of the derate lines and of the OpenSTA arrivals must fail on
# altered inputs: the INVx1 fall ratio doubled, the INVx1 rise and fall lines
# exchanged, the INVx1 fall ratio written without its slew term, the aged
# INVx1 cell_rise and cell_fall tables swapped, the DFFHQNx1 ratio of the
# flop-to-flop design's own SDC doubled, the slew and load of that design's
# report exchanged; the timing report's arrivals doubled,
# its stage edges swapped, and its rise and fall arrivals exchanged. The
# altered copies are written to build/flop2flop/discrimination.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join [file dirname $here] hand_deck.tcl]

set cell INVx1_ASAP7_75t_R
set sdc [file join $root lib age10y.sdc]
set path_sdc [file join $root lib age10y_path.sdc]
set aged [file join $root lib aged10y tt $cell.lib]
set report [file join $root build flop2flop f2f fresh.log]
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

# SDC pairs with the INVx1 lines altered; the flops' file is copied as it is
set flops [read_input $sdc]
set text [read_input $path_sdc]
proc write_pair {name text} {
    write_altered [file join $name age10y.sdc] $::flops
    write_altered [file join $name age10y_path.sdc] $text
    return [file join $::folder $name age10y.sdc]
}
set pattern "(set_timing_derate -late -cell_delay -fall )(\\S+)( \\\[get_lib_cells \\S+/$cell\\\])"
if {![regexp $pattern $text -> - ratio]} { stop "$path_sdc has no fall derate line for $cell" }
set doubled_sdc [write_pair doubled [regsub $pattern $text "\\1[format %.6f [expr {2.0 * $ratio}]]\\3"]]
set exchanged 0
set lines [lmap line [split $text \n] {
    if {[string match "set_timing_derate *]" $line] && [string match "*/$cell\]" $line]} {
        incr exchanged
        string map {"-cell_delay -rise" "-cell_delay -fall" "-cell_delay -fall" "-cell_delay -rise"} $line
    } else { set line }
}]
if {$exchanged != 2} { stop "$path_sdc holds $exchanged derate lines for $cell, not a rise and a fall line" }
set edge_sdc [write_pair edge [join $lines \n]]
if {![regexp "# $cell fall: \[^\n\]* delay ratio (\\S+), slew term (\\S+) ps" $text -> own term]} {
    stop "$path_sdc names no slew term for $cell"
}
if {$term <= 0} { stop "the slew term of $cell is $term ps, so leaving it out alters nothing" }
set unslewed_sdc [write_pair unslewed [regsub $pattern $text "\\1$own\\3"]]

# the flop-to-flop design's own SDC with the DFFHQNx1 ratio doubled, and its
# report with the slew and load of every lookup exchanged
set design [file join $root build flop2flop f2f]
set flop_line "(set_timing_derate -late -cell_delay -rise )(\\S+)( \\\[get_lib_cells \\S+/DFFHQNx1_ASAP7_75t_R\\\])"
set text [read_input [file join $design age10y.sdc]]
if {![regexp $flop_line $text -> - ratio]} { stop "the design's SDC has no rise derate line for DFFHQNx1" }
write_altered [file join design_doubled age10y_path.sdc] [read_input [file join $design age10y_path.sdc]]
set design_doubled_sdc [write_altered [file join design_doubled age10y.sdc] \
    [regsub $flop_line $text "\\1[format %.6f [expr {2.0 * $ratio}]]\\3"]]
set lines {}
set slew ""
foreach line [split [read_input [file join $design arcs.txt]] \n] {
    if {[regexp {^(-+ input_net_transition = )(\S+)$} $line -> head value]} { set slew $value; set slew_head $head; continue }
    if {[regexp {^(\|\s+total_output_net_capacitance = )(\S+)$} $line -> head load]} {
        lappend lines "$slew_head$load" "$head$slew"
        continue
    }
    lappend lines $line
}
if {$slew eq ""} { stop "the design's report holds no lookup" }
set exchanged_design [write_altered exchanged_arcs.txt [join $lines \n]]

# aged Liberty with the INVx1 rise and fall delay tables swapped
set text [read_input $aged]
foreach table {cell_rise cell_fall} {
    set count [regexp -all "$table \\(" $text]
    if {$count != 1} { stop "$aged holds $count $table tables, expected the one of A to Y" }
}
write_altered [file join swapped tt $cell.lib] \
    [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $text]
set flop DFFHQNx1_ASAP7_75t_R
write_altered [file join swapped tt $flop.lib] [read_input [file join $root lib aged10y tt $flop.lib]]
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
    "derate edges exchanged"    derate_hand.tcl  [list -sdc $edge_sdc] \
    "derate slew term left out" derate_hand.tcl  [list -sdc $unslewed_sdc] \
    "derate tables swapped"     derate_hand.tcl  [list -aged $swapped_aged] \
    "design derate doubled"     derate_hand.tcl  [list -sdc $design_doubled_sdc -design [file join $design arcs.txt]] \
    "design slew and load exchanged" derate_hand.tcl [list -sdc [file join $design age10y.sdc] -design $exchanged_design] \
    "arrivals doubled"          arrival_hand.tcl [list -report $doubled_report] \
    "stage edges swapped"       arrival_hand.tcl [list -report $edges_report] \
    "arrivals exchanged"        arrival_hand.tcl [list -report $exchanged_report] \
] "altered inputs of the derate and arrival hand checks"
