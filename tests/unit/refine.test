package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# A 2x2 delay table with unequal corners, and direct runs at the midpoints
# that miss bilinear interpolation by chosen amounts.
set table {index_1 {10 30} index_2 {1 5} values {{40 80} {60 120}}}
proc grid_with {slew load value} {
    set grid [dict create]
    foreach s {10 30} row {{40 80} {60 120}} {
        foreach l {1 5} v $row { dict set grid [gw::char::key $s $l] cell_rise $v }
    }
    dict set grid [gw::char::key $slew $load] cell_rise $value
    return $grid
}

# interpolation at slew 20, load 1 gives 50; 2.5 % of the run is the bound there
test refine-inside-percent {a miss just inside 2.5 % adds no point} -body {
    set run [expr {50.0 / (1 - 0.0249)}]
    gw::char::misses [grid_with 20 1 $run] cell_rise $table 20 1 0
} -result {}

test refine-past-percent {a miss just past 2.5 % adds the slew} -body {
    set run [expr {50.0 / (1 - 0.0251)}]
    gw::char::misses [grid_with 20 1 $run] cell_rise $table 20 1 0
} -result 20

test refine-past-ps {below 40 ps the 1 ps bound applies: 1.01 ps adds the load} -body {
    set small {index_1 {10 30} index_2 {1 5} values {{4 8} {6 12}}}
    set grid [dict create]
    foreach s {10 30} row {{4 8} {6 12}} {
        foreach l {1 5} v $row { dict set grid [gw::char::key $s $l] cell_rise $v }
    }
    dict set grid [gw::char::key 10 3] cell_rise [expr {6.0 + 1.01}]
    set past [gw::char::misses $grid cell_rise $small 10 3 1]
    dict set grid [gw::char::key 10 3] cell_rise [expr {6.0 + 0.99}]
    list $past [gw::char::misses $grid cell_rise $small 10 3 1]
} -result {3 {}}

test refine-both-signs {a run below the interpolation misses as one above does} -body {
    set low [gw::char::misses [grid_with 20 1 [expr {50.0 * 0.97}]] cell_rise $table 20 1 0]
    set high [gw::char::misses [grid_with 20 1 [expr {50.0 * 1.03}]] cell_rise $table 20 1 0]
    list $low $high
} -result {20 20}

test refine-missing-run {a midpoint without a run is an error, not a pass} -body {
    gw::char::misses [grid_with 20 1 50] cell_rise $table 25 1 0
} -returnCodes error -match glob -result *

# largest step of a delay deck
test delay-largest-step {3 ps below an 80 ps input slew, 2 ps from 80 ps on} -body {
    lmap slew {5 79.99 80 80.01 320} { gw::char::largest_step $slew }
} -result {3.0 3.0 2.0 2.0 2.0}

test delay-deck-largest-step {every block of a delay deck prints at 1 ps and steps at most the slew's largest step} -body {
    gw::deck::init [file join /tmp gwtest-[pid] refine] tt
    set context [gw::char::context INVx1_ASAP7_75t_R tt]
    set arc [lindex [dict get $context spec delays] 0]
    lmap slew {40 80} {
        lassign [gw::char::delay_deck $context $arc [lindex [dict get $arc states] 0] $slew {0.72 46.08}] deck
        lsort -unique [regsub -all {tran 1p \S+ 0 } [join [regexp -all -inline -line {^tran .*$} $deck] { }] {}]
    }
} -cleanup {
    file delete -force [file join /tmp gwtest-[pid]]
} -result {3p 2p}

cleanupTests
