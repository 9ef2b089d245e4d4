#!/usr/bin/env tclsh
# The hand checks of the derate lines and of the OpenSTA arrivals must fail on
# altered inputs, written to build/flop2flop/discrimination.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join [file dirname $here] hand_deck.tcl]
source [file join $here liberty_tables.tcl]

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

# The DFFHQNx1 rise line with its slew term taken from the first INVx1 stage
# alone, at the point that the SDC names. Its ratio, term and stage count are
# rewritten together, so only the values are wrong.
set flop DFFHQNx1_ASAP7_75t_R
set comment "(# $flop rise: CLK to QN (cell_rise|cell_fall) at (\\S+) ps and (\\S+) fF, delay ratio \\S+, )slew term \\S+ ps over (\\d+) stages, ratio \\S+"
if {![regexp $comment $flops -> head name slew load stages]} { stop "$sdc names no rise point for $flop" }
if {$stages < 2} { stop "the rise line of $flop has a slew term of $stages stages, so cutting it to one alters nothing" }
proc stage_table {side cell pin related name} {
    if {[catch {liberty_table [file join $::root lib $side tt $cell.lib] $cell $pin $related $name} table]} {
        stop $table
    }
    return $table
}
set output [expr {$name eq "cell_rise" ? "rise" : "fall"}]
set fresh [liberty_lookup [stage_table fresh $flop QN CLK $name] $slew $load]
set aged_delay [liberty_lookup [stage_table aged10y $flop QN CLK $name] $slew $load]
set slow_fresh [liberty_lookup [stage_table fresh $flop QN CLK ${output}_transition] $slew $load]
set slow_aged [liberty_lookup [stage_table aged10y $flop QN CLK ${output}_transition] $slew $load]
set receiver [stage_table fresh $cell Y A [expr {$output eq "rise" ? "cell_fall" : "cell_rise"}]]
set term [expr {max(0.0, [liberty_lookup $receiver $slow_aged $load] - [liberty_lookup $receiver $slow_fresh $load])}]
set ratio [expr {($aged_delay + $term) / $fresh}]
set flop_line "(set_timing_derate -late -cell_delay -rise )(\\S+)( \\\[get_lib_cells \\S+/$flop\\\])"
if {![regexp $flop_line $flops -> - written]} { stop "$sdc has no rise derate line for $flop" }
if {abs(max($ratio, 1.0) - $written) <= 1e-5 * $written} {
    stop "one stage gives $flop the rise derate [format %.6f $ratio] of the SDC, so the alteration is not seen"
}
set text [regsub $comment $flops [format "\\1slew term %.4f ps over 1 stage, ratio %.6f" $term $ratio]]
set text [regsub $flop_line $text "\\1[format %.6f [expr {max($ratio, 1.0)}]]\\3"]
write_altered [file join one_stage age10y_path.sdc] [read_input $path_sdc]
set one_stage_sdc [write_altered [file join one_stage age10y.sdc] $text]

# the flop-to-flop design's own SDC with the DFFHQNx1 ratio doubled, and its
# report with the slew and load of every lookup exchanged
set design [file join $root build flop2flop f2f]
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

# The report with the A and B arcs of NOR2xp33 exchanged, so that A's lookups
# are taken for B's tables. The hand check is run on both reports first,
# because the alteration only counts where it moves the NOR2xp33 lines.
set gate NOR2xp33_ASAP7_75t_R
set arcs_text [read_input [file join $design arcs.txt]]
set lines {}
set renamed 0
set current ""
foreach line [split $arcs_text \n] {
    regexp {^Cell: (\S+)$} $line -> current
    if {$current eq $gate && [regexp {^([AB])( [\^v] -> Y [\^v])$} $line -> input rest]} {
        set line "[string map {A B B A} $input]$rest"
        incr renamed
    }
    lappend lines $line
}
if {$renamed == 0} { stop "the design's report holds no A or B arc of $gate" }
set inputs_exchanged [write_altered inputs_exchanged_arcs.txt [join $lines \n]]
proc gate_lines {arcs} {
    catch {exec tclsh [file join $::here derate_hand.tcl] -sdc [file join $::design age10y.sdc] -design $arcs} output
    return [lsearch -all -inline [split $output \n] "derate hand check: by hand # $::gate *"]
}
set before [gate_lines [file join $design arcs.txt]]
set after [gate_lines $inputs_exchanged]
if {[llength $before] == 0} { stop "the hand check gives no $gate line on the design's own report" }
if {$before eq $after} { stop "exchanging the A and B arcs of $gate leaves its lines as they were:\n[join $before \n]" }
foreach line $before { puts "discrimination: own report, [string map {"derate hand check: by hand " ""} $line]" }
foreach line $after { puts "discrimination: A and B exchanged, [string map {"derate hand check: by hand " ""} $line]" }

# the report without its closing arc count
set count_line [lsearch -all -regexp [split $arcs_text \n] {^Arc count: [0-9]+$}]
if {[llength $count_line] != 1} { stop "the design's report holds [llength $count_line] arc count lines, not one" }
set uncounted [write_altered uncounted_arcs.txt [join [lreplace [split $arcs_text \n] $count_line $count_line] \n]]

# aged Liberty with the INVx1 rise and fall delay tables swapped
set text [read_input $aged]
foreach table {cell_rise cell_fall} {
    set count [regexp -all "$table \\(" $text]
    if {$count != 1} { stop "$aged holds $count $table tables, expected the one of A to Y" }
}
write_altered [file join swapped tt $cell.lib] \
    [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $text]
foreach other {NOR2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R DHLx2_ASAP7_75t_R} {
    write_altered [file join swapped tt $other.lib] [read_input [file join $root lib aged10y tt $other.lib]]
}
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
    "slew term of one stage"    derate_hand.tcl  [list -sdc $one_stage_sdc] \
    "design derate doubled"     derate_hand.tcl  [list -sdc $design_doubled_sdc -design [file join $design arcs.txt]] \
    "design slew and load exchanged" derate_hand.tcl [list -sdc [file join $design age10y.sdc] -design $exchanged_design] \
    "design NOR2xp33 inputs exchanged" derate_hand.tcl [list -sdc [file join $design age10y.sdc] -design $inputs_exchanged] \
    "design arc count removed"  derate_hand.tcl  [list -sdc [file join $design age10y.sdc] -design $uncounted] \
    "arrivals doubled"          arrival_hand.tcl [list -report $doubled_report] \
    "stage edges swapped"       arrival_hand.tcl [list -report $edges_report] \
    "arrivals exchanged"        arrival_hand.tcl [list -report $exchanged_report] \
] "altered inputs of the derate and arrival hand checks"
