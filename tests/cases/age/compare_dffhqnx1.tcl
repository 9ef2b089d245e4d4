#!/usr/bin/env tclsh
# Compares the aged DFFHQNx1 CLK to QN rise entry at 40 ps and 23.04 fF with
# the hand-written deck dffhqnx1_clk_qn.sp, and checks that no aged CLK to QN
# rise entry lies below the fresh one.
#
# tclsh compare_dffhqnx1.tcl ?-aged DIR? ?-fresh DIR? ?-shifts FILE? ?-hand doubled|nmos? ?-table swapped?
#
# -hand and -table alter one side of the comparison, for discriminates.tcl.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear
source [file join $root tests cases hand_deck.tcl]

set cell DFFHQNx1_ASAP7_75t_R
set slew 40.0
set load 23.04
set limit_pct 1.0
set increase_pct 10.0

set options [hand_options "aged hand check" [dict create -aged [file join $root lib aged10y] -fresh [file join $root lib fresh] \
    -shifts [file join $root lib stress shifts.tcl] -hand "" -table ""] $argv]

proc stop {message} { hand_stop "aged hand check" $message }

proc result_of {folder cell} {
    set path [file join $folder tt $cell.result]
    if {[catch {gw::char::read_result $path $cell} result]} { stop $result }
    return $result
}

proc clock_to_qn {result} {
    foreach timing [dict get $result timings] {
        if {[dict get $timing related_pin] eq "CLK" && [dict get $timing pin] eq "QN"
            && [dict get $timing timing_type] eq "rising_edge"} {
            return $timing
        }
    }
    stop "[dict get $result cell] has no CLK to QN arc"
}

# Aged copy of the cell's own subcircuit, made here without gatewear's
# netlist code: each device of the chosen kind gets a source in series with
# its gate, whose value is a parameter of shifts.inc.
proc hand_aged {prepared model} {
    set start [string first ".subckt DFFHQNx1_ASAP7_75t_R " $prepared]
    set stop [string first "\n.ends" $prepared $start]
    if {$start < 0 || $stop < 0} { stop "the prepared netlist has no DFFHQNx1 subcircuit" }
    set lines {}
    set sources 0
    foreach line [split [string range $prepared $start $stop] \n] {
        if {[regexp {^\.subckt DFFHQNx1_ASAP7_75t_R (.*)$} $line -> ports]} {
            lappend lines ".subckt DFFHQNx1_hand_aged $ports"
        } elseif {[regexp {^NM(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> number drain gate source bulk kind rest]
                  && $kind eq $model} {
            lappend lines "NM$number $drain hand_gate_$number $source $bulk $kind $rest" \
                "vhand_$number hand_gate_$number $gate {shift_m$number}"
            incr sources
        } else {
            lappend lines $line
        }
    }
    if {$sources == 0} { stop "no $model device found for a gate source" }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# table entries at the point
set aged_result [result_of [dict get $options -aged] $cell]
set fresh_result [result_of [dict get $options -fresh] $cell]
set table_name [expr {[dict get $options -table] eq "swapped" ? "cell_fall" : "cell_rise"}]
set aged_table [dict get [clock_to_qn $aged_result] tables $table_name]
set fresh_table [dict get [clock_to_qn $fresh_result] tables $table_name]
if {[lsearch -real -exact [dict get $aged_table index_1] $slew] < 0 || [lsearch -real -exact [dict get $aged_table index_2] $load] < 0} {
    stop "$slew ps and $load fF is not a grid point of the aged table"
}
set table_aged [gw::table::lookup $aged_table $slew $load]
set table_fresh [gw::table::lookup $fresh_table $slew $load]

# shifts of the flop from the shift file, one parameter per PMOS
set shifts [dict get [gw::stress::read_shifts [dict get $options -shifts]] $cell]
set scale [expr {[dict get $options -hand] eq "doubled" ? 2.0 : 1.0}]
set model [expr {[dict get $options -hand] eq "nmos" ? "nmos_rvt" : "pmos_rvt"}]
set parameters {}
if {$model eq "pmos_rvt"} {
    dict for {device value} $shifts {
        lappend parameters ".param shift_[string tolower $device]=[expr {$scale * $value}]"
    }
} else {
    # The NMOS M0 to M11 each take the shift of the PMOS twelve places up.
    for {set number 0} {$number < 12} {incr number} {
        lappend parameters ".param shift_m$number=[dict get $shifts M[expr {$number + 12}]]"
    }
}

set prepared [dict get [gw::netlist::prepare $cell] text]
set log [hand_deck_run $root $cell [file join $here dffhqnx1_clk_qn.sp] aged_dffhqnx1 \
    [dict create hand_aged.sp [hand_aged $prepared $model] shifts.inc "[join $parameters \n]\n"]]
if {![regexp {hand fresh (\S+) aged (\S+) before (\S+) (\S+)} $log -> hand_fresh hand_aged_delay low_fresh low_aged]
    || ![gw::is_number $hand_fresh] || ![gw::is_number $hand_aged_delay]} {
    stop "the hand-written deck gave no delays:\n[string range $log end-1500 end]"
}
if {$low_fresh > 0.07 || $low_aged > 0.07} {
    stop "the hand-written deck did not write QN low before the measured edge ($low_fresh V, $low_aged V)"
}
set hand_fresh [expr {$hand_fresh * 1e12}]
set hand_aged_delay [expr {$hand_aged_delay * 1e12}]

set misses 0
set error_pct [expr {100.0 * ($table_aged - $hand_aged_delay) / $hand_aged_delay}]
set hand_increase [expr {$hand_aged_delay - $hand_fresh}]
set table_increase [expr {$table_aged - $table_fresh}]
set increase_error [expr {100.0 * ($table_increase - $hand_increase) / $hand_increase}]
puts [format "aged hand check: %s at %g ps, %g fF: table %.2f ps, hand deck %.2f ps (%+.2f %%, limit %g %%)" \
    $table_name $slew $load $table_aged $hand_aged_delay $error_pct $limit_pct]
puts [format "aged hand check: increase over fresh: table %.2f ps, hand deck %.2f ps (%+.1f %%, limit %g %%)" \
    $table_increase $hand_increase $increase_error $increase_pct]
if {abs($error_pct) > $limit_pct} { incr misses }
if {$hand_increase <= 0 || abs($increase_error) > $increase_pct} { incr misses }

# No aged entry of the arc's rise table may lie below the fresh one. This
# holds for CLK to QN, whose rising edge a PMOS drives. It is not a rule for
# every cell: the aged BUFx2 rises up to 0.28 ps sooner at a 320 ps input
# slew, because its weaker first-stage PMOS fights the falling internal node
# less.
set below 0
foreach value [concat {*}[dict get [clock_to_qn $aged_result] tables cell_rise values]] \
        old [concat {*}[dict get [clock_to_qn $fresh_result] tables cell_rise values]] {
    if {$value < $old} { incr below }
}
if {$below} {
    puts "aged hand check: $cell CLK to QN cell_rise: $below aged entries below fresh"
    incr misses
}

if {$misses} { stop "differs ($misses misses)" }
puts "aged hand check: pass"
