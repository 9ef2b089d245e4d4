#!/usr/bin/env tclsh
# Compares the traditional estimate of one stacked arc (the paper's form from
# the fit table, with the worst shift of the D 0.9 set on every PMOS) with a
# second run in which every PMOS of the cell carries that worst shift.
#
# tclsh traditional.tcl ?-aged DIR? ?-shifts FILE? ?-estimate doubled?
#
# -estimate doubled doubles the estimated increase, for discriminates.tcl.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear
source [file join $root tests cases hand_deck.tcl]
cd $root

set cell DFFHQNx1_ASAP7_75t_R
set arc_label {CLK to QN}
set edge cell_rise
set slew 28
set load 4.1
set limit_pct 25.0

set options [hand_options "traditional check" [dict create -aged lib/aged10y -fresh lib/fresh -shifts lib/stress/shifts_d09.tcl -estimate ""] $argv]

proc stop {message} { hand_stop "traditional check" $message }

set table [gw::fit::read_table [file join [dict get $options -aged] tt fit_table.txt]]
if {![dict exists $table $cell $arc_label $edge paper]} { stop "the fit table holds no $edge of $cell $arc_label" }
set shifts [dict get [gw::stress::read_shifts [dict get $options -shifts]] $cell]
set worst [tcl::mathfunc::max {*}[dict values $shifts]]
set everywhere [dict map {device value} $shifts { set worst }]

# t0 from the fresh table, as a user of the fit reads it
set fresh_result [gw::char::read_result [file join [dict get $options -fresh] tt $cell.result] $cell]
set timing [gw::age::fresh_timing $fresh_result QN CLK rising_edge ""]
set t0 [gw::table::lookup [dict get $timing tables $edge] $slew $load]
set estimate [expr {[gw::fit::predict $t0 $slew [dict get $table $cell $arc_label $edge paper] $everywhere] - $t0}]
if {[dict get $options -estimate] eq "doubled"} { set estimate [expr {2.0 * $estimate}] }

# the second run: fresh and every PMOS at the worst shift, at the same point
gw::deck::init build tt
gw::pool::start build 2
set context [gw::char::context $cell tt]
set arc [lindex [dict get $context spec delays] 0]
set fresh [gw::fit::delays $context $arc [list $slew] [list $load]]
set aged [gw::fit::delays [gw::char::aged_context $context $everywhere] $arc [list $slew] [list $load]]
gw::pool::stop
set key [gw::char::key $slew $load]
set direct [expr {[dict get $aged $edge $key] - [dict get $fresh $edge $key]}]

set error [expr {100.0 * ($estimate - $direct) / $direct}]
puts [format "traditional check: %s %s %s at %g ps and %g fF, every PMOS at %.2f mV: estimated increase %.3f ps, second run %.3f ps (%+.1f %%, limit %g %%)" \
    $cell $arc_label $edge $slew $load [expr {1000.0 * $worst}] $estimate $direct $error $limit_pct]
if {abs($error) > $limit_pct} { stop "differs" }
puts "traditional check: pass"
