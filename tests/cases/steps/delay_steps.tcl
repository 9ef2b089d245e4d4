#!/usr/bin/env tclsh
# Study of the largest time step of the delay decks of one arc: every kit
# slew of the arc is run with the loads of its table, once with the step that
# char writes today and once with each largest step given, one deck after
# another with one thread. Prints each variant's CPU seconds and the largest
# change of its delays and transitions against today's decks.
#
# tclsh delay_steps.tcl ?-cell CELL? ?-arc "CLK to QN"? ?-steps "2 5 10"? ?-repeat N?
#     ?-rule {apply {{slew load} {expr ...}}}? ?-folder SUFFIX?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear
source [file join $root tests cases hand_deck.tcl]

set options [hand_options "delay steps" [dict create -cell DFFHQNx1_ASAP7_75t_R -arc "CLK to QN" \
    -steps "2 5 10" -repeat 1 -rule "" -folder ""] $argv]
set gw::verbose 0
set build [file join $root build study delay_steps [dict get $options -cell][dict get $options -folder]]
gw::deck::init $build tt
set context [gw::char::context [dict get $options -cell] tt]

# the arc and its kit grid
set arc ""
foreach candidate [dict get $context spec delays] {
    if {[gw::char::table_name delay $candidate] eq [dict get $options -arc]} { set arc $candidate }
}
if {$arc eq ""} { hand_stop "delay steps" "[dict get $options -cell] has no arc [dict get $options -arc]" }
lassign [gw::char::kit_index $context [dict get $arc pin] [dict get $arc related_pin] [dict get $arc type] \
    [lindex [gw::char::arc_quantities $arc] 0] [gw::char::when_of $arc]] slews loads

# one run folder, two levels below the build folder as the pool's are
set folder [file join $build run w1]
file mkdir $folder
gw::write_text [file join $folder .spiceinit] "osdi [gw::deck::osdi_file]\nset num_threads=1\n"

# Runs a deck and returns {cpu_seconds values}.
proc run {deck} {
    global folder
    gw::write_text [file join $folder deck.sp] $deck
    set best ""
    for {set i 0} {$i < [dict get $::options -repeat]} {incr i} {
        catch {exec sh -c {cd "$1" && /usr/bin/time -f "gwcpu %U %S" ngspice -b deck.sp 2>&1} sh $folder} log
        if {![regexp {gwcpu ([0-9.]+) ([0-9.]+)} $log -> user system]} { hand_stop "delay steps" "no CPU time:\n$log" }
        set cpu [expr {$user + $system}]
        if {$best eq "" || $cpu < $best} { set best $cpu }
    }
    if {[regexp -nocase -line {^.*(error|fatal|too small).*$} $log line]} { hand_stop "delay steps" "ngspice: $line" }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^gwres (\S+)\s+(\S+)$} $log] {
        if {![gw::is_number $value]} { hand_stop "delay steps" "ngspice gave $name = $value" }
        dict set values $name [expr {$value * 1e12}]
    }
    if {[dict size $values] == 0} { hand_stop "delay steps" "ngspice gave no measure:\n$log" }
    return [list $best $values]
}

# Deck of one slew with the largest step of each block set by step, a
# command prefix given the slew and the load in ps and fF.
proc deck_with {slew step} {
    global context arc loads
    lassign [gw::char::delay_deck $context $arc [lindex [dict get $arc states] 0] $slew $loads] deck names
    set index 0
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp {^tran (\S+) (\S+)$} $line -> print stop] && $step ne ""} {
            set largest [{*}$step $slew [lindex $loads $index]]
            set line "tran $print $stop 0 [format %gp $largest]"
            incr index
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc fixed {value slew load} { return $value }

# variants
set variants [list today ""]
foreach step [dict get $options -steps] { lappend variants "${step} ps" [list fixed $step] }
if {[dict get $options -rule] ne ""} { lappend variants rule [dict get $options -rule] }

# A delay or transition moves beyond its limits when it moves by more than
# 0.25 ps and by more than 0.5 %, as gatewear compare judges it.
set limit_ps 0.25
set limit_pct 0.5
set reference [dict create]
foreach {name step} $variants {
    set cpu 0.0
    set worst 0.0
    set where ""
    set beyond {}
    foreach slew $slews {
        lassign [run [deck_with $slew $step]] seconds values
        set cpu [expr {$cpu + $seconds}]
        if {$name eq "today"} { dict set reference $slew $values; continue }
        dict for {measure value} [dict get $reference $slew] {
            if {![dict exists $values $measure]} { hand_stop "delay steps" "$name at $slew ps lost $measure" }
            set change [expr {[dict get $values $measure] - $value}]
            set pct [expr {100.0 * $change / abs($value)}]
            if {abs($change) > $worst} { set worst [expr {abs($change)}]; set where "$measure at $slew ps" }
            if {abs($change) > $limit_ps && abs($pct) > $limit_pct} {
                lappend beyond [format "%s at %g ps %+.3f ps %+.2f %%" $measure $slew $change $pct]
            }
        }
    }
    puts [format "delay steps: %-8s cpu %7.2f s, largest change %.3f ps (%s), %d beyond 0.25 ps and 0.5 %%%s" \
        $name $cpu $worst $where [llength $beyond] [expr {[llength $beyond] ? ": [join $beyond {, }]" : ""}]]
}
