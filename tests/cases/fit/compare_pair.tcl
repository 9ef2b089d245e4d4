#!/usr/bin/env tclsh
# Recomputes the g, h pair of DFFHQNx1 CLK to QN rise for M23 from the
# hand-written deck dffhqnx1_m23.sp (fresh and M23-shifted copies at the nine
# fit points) and compares it with the fit table that gatewear age wrote.
#
# tclsh compare_pair.tcl ?-aged DIR? ?-pair doubled? ?-edge cell_fall?
#
# -pair and -edge alter the side of the fit table, for discriminates.tcl.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear
source [file join $root tests cases hand_deck.tcl]

set cell DFFHQNx1_ASAP7_75t_R
set device M23
set limit_pct 5.0

set options [hand_options "pair hand check" [dict create -aged [file join $root lib aged10y] -pair "" -edge cell_rise] $argv]

proc stop {message} { hand_stop "pair hand check" $message }

# the pair from the fit table, and the perturbation its header states
set path [file join [dict get $options -aged] tt fit_table.txt]
if {![file exists $path]} { stop "no fit table $path" }
if {![regexp {perturbations of ([0-9.]+) mV} [gw::read_text $path] -> millivolts]} {
    stop "$path does not state its perturbation"
}
set table [gw::fit::read_table $path]
set edge [dict get $options -edge]
if {![dict exists $table $cell {CLK to QN} $edge paper $device]} {
    stop "$path holds no $edge pair of $device for $cell CLK to QN"
}
lassign [dict get $table $cell {CLK to QN} $edge paper $device] fit_g fit_h
if {[dict get $options -pair] eq "doubled"} {
    set fit_g [expr {2.0 * $fit_g}]
    set fit_h [expr {2.0 * $fit_h}]
}

# Copy of the cell's own subcircuit with a source in series with the gate of
# M23, made here without gatewear's netlist code.
set prepared [dict get [gw::netlist::prepare $cell] text]
set start [string first ".subckt $cell " $prepared]
set finish [string first "\n.ends" $prepared $start]
if {$start < 0 || $finish < 0} { stop "the prepared netlist has no $cell subcircuit" }
set lines {}
set sources 0
foreach line [split [string range $prepared $start $finish] \n] {
    if {[regexp "^\\.subckt $cell (.*)\$" $line -> ports]} {
        lappend lines ".subckt DFFHQNx1_hand_m23 $ports"
    } elseif {[regexp {^NM23 (\S+) (\S+) (\S+) (\S+) pmos_rvt (.*)$} $line -> drain gate source bulk rest]} {
        lappend lines "NM23 $drain hand_gate_23 $source $bulk pmos_rvt $rest" "vhand_23 hand_gate_23 $gate {shift_m23}"
        incr sources
    } else {
        lappend lines $line
    }
}
if {$sources != 1} { stop "found $sources PMOS M23 lines in $cell" }
lappend lines ".ends"
set volts [expr {$millivolts / 1000.0}]

set log [hand_deck_run $root $cell [file join $here dffhqnx1_m23.sp] pair_dffhqnx1 \
    [dict create hand_m23.sp "[join $lines \n]\n" shift.inc ".param shift_m23=$volts\n"]]
set points {}
foreach line [split $log \n] {
    if {[regexp {^point (\S+) (\S+) (\S+) (\S+)$} $line -> slew load fresh perturbed]} {
        if {![gw::is_number $fresh] || ![gw::is_number $perturbed]} { stop "no delay at $slew ps and $load fF" }
        lappend points [list [expr {$fresh * 1e12}] [expr {($perturbed - $fresh) * 1e12 / $volts}]]
    }
}
if {[llength $points] != 9} { stop "the hand-written deck gave [llength $points] of 9 points:\n[string range $log end-1500 end]" }

# least squares of a line, written out
set n 0.0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
foreach point $points {
    lassign $point x y
    set n [expr {$n + 1}]
    set sx [expr {$sx + $x}]
    set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]
    set sxy [expr {$sxy + $x * $y}]
}
set hand_g [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
set hand_h [expr {($sy - $hand_g * $sx) / $n}]

set misses 0
foreach name {g h} unit {1/V ps/V} {
    set fitted [set fit_$name]
    set hand [set hand_$name]
    set error [expr {100.0 * ($fitted - $hand) / abs($hand)}]
    puts [format "pair hand check: %s %s: fit table %.4g %s, hand deck %.4g %s (%+.2f %%, limit %g %%)" \
        $device $name $fitted $unit $hand $unit $error $limit_pct]
    if {abs($error) > $limit_pct} { incr misses }
}
if {$misses} { stop "differs ($misses of 2 coefficients)" }
puts "pair hand check: pass"
