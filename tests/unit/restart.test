package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# ngspice and the kit are required, so without them these tests fail rather than skip.
set build [file join /tmp gwtest-[pid] restart]
file delete -force $build
set verbose $gw::verbose
set gw::verbose 0
gw::deck::init $build tt
gw::pool::start $build 2

set flop [gw::char::context DFFHQNx1_ASAP7_75t_R tt]
set setup [lindex [dict get $flop spec constraints] 0]
set stores_one [lindex [dict get $setup rise] 0]
set stores_zero [lindex [dict get $setup fall] 0]
set load [gw::char::small_load $flop QN]

# One run outside a coroutine: the verdict, or the error code and message.
proc probe {context spec case offset} {
    set reference 60e-12
    if {[catch {gw::char::constraint_probe $context $spec $case 40 40 2.0 $reference $offset} result options]} {
        return [list [lindex [dict get $options -errorcode] 1] $result]
    }
    return [list ok [lindex $result 0]]
}

proc state_of {case} {
    gw::char::written_state $::flop $case QN $::load 2.0 test
}

proc key_of {case} {
    gw::deck::sha256 [gw::char::prefix_deck $::flop $case QN $::load 2.0]
}

test restart-prefix-state {the prefix of a case is run once and leaves QN on its rail} -body {
    set one [state_of $stores_one]
    set zero [state_of $stores_zero]
    list [dict get $one rail] [dict get $zero rail] [dict get $one init] [dict get $zero init] \
        [file exists [dict get $one file]]
} -result {1 0 {CLK 0 D 0} {CLK 0 D 1} 1}

test restart-matches-full-prefix {a probe from the saved state gives the delay of the full prefix} -body {
    set full [dict replace $flop restart 0]
    set answers {}
    foreach context [list $flop $full] {
        lassign [gw::char::constraint_deck $context $setup $stores_one 40 40 20.0 2.0] deck names optional
        lappend answers [dict get [gw::pool::simulate $deck $names $optional] dq]
    }
    lassign $answers restarted direct
    list [expr {abs($restarted - $direct) < 0.1e-12}] [expr {$direct > 20e-12 && $direct < 200e-12}]
} -result {1 1}

test restart-full-prefix-deck {with restart off, the deck holds the prefix and no state} -body {
    lassign [gw::char::constraint_deck [dict replace $flop restart 0] $setup $stores_one 40 40 20.0 2.0] deck names
    list [regexp {\.include "[^"]*states/} $deck] [expr {"v0" in $names}]
} -result {0 0}

test restart-wrong-rail {a saved state with the output on the other rail stops the probe, naming the case} -body {
    set key [key_of $stores_one]
    set right $gw::char::states($key)
    dict set gw::char::states($key) file [dict get [state_of $stores_zero] file]
    try {
        lassign [probe $flop $setup $stores_one 20.0] code message
    } finally {
        set gw::char::states($key) $right
    }
    list $code [string match "DFFHQNx1_ASAP7_75t_R setup_rising rise flop_setup at 40 ps and 40 ps*not at its stored rail of 0.7 V" $message]
} -result {STATE 1}

test restart-missing-state {a missing state file stops the probe} -body {
    set key [key_of $stores_one]
    set right $gw::char::states($key)
    dict set gw::char::states($key) file [file join $build states nowhere.sp]
    try {
        lassign [probe $flop $setup $stores_one 20.0] code message
    } finally {
        set gw::char::states($key) $right
    }
    list $code [string match "*flop_setup*state file*nowhere.sp is missing" $message]
} -result {STATE 1}

test restart-changed-state {a state file that no longer holds the text of its name stops the probe} -body {
    set path [dict get [state_of $stores_one] file]
    set text [gw::read_text $path]
    gw::write_text $path [regsub -line {^\.ic v\(qn\)=.*$} $text {.ic v(qn)=0}]
    try {
        lassign [probe $flop $setup $stores_one 20.0] code message
    } finally {
        gw::write_text $path $text
    }
    list $code [string match "*does not hold the state it was written with" $message]
} -result {STATE 1}

test restart-garbled-state {a state file with a line that is not an .ic card stops the probe} -body {
    set key [key_of $stores_one]
    set right $gw::char::states($key)
    set path [dict get [state_of $stores_one] file]
    set text "[gw::read_text $path].ic v(qn)=high\n"
    set garbled [gw::deck::store states $text]
    dict set gw::char::states($key) file $garbled
    try {
        lassign [probe $flop $setup $stores_one 20.0] code message
    } finally {
        set gw::char::states($key) $right
    }
    list $code [string match {*holds the line ".ic v(qn)=high"} $message]
} -result {STATE 1}

test restart-state-not-a-number {a saved node voltage that is not a number stops the state} -body {
    list [catch {gw::char::state_nodes $flop {qn 0.7 xdut.n_13_1 NaN}} message] $message
} -result {1 {the saved state gives node xdut.n_13_1 the value "NaN"}}

test restart-state-drops-driven {inputs, supplies, branches and device nodes are not saved} -body {
    dict keys [gw::char::state_nodes $flop {
        clk 0 d 0.7 vdd 0.7 vss 0 time 2e-10 vd#branch 1e-9 n.xdut.nm0#di 0.6 qn 0.69 xdut.n_13_1 0.15
    }]
} -result {qn xdut.n_13_1}

# Prefix results put straight into the cache, so no run is made.
proc cached_prefix {case state} {
    set deck [gw::char::prefix_deck $::flop $case QN $::load 2.0]
    set key [gw::deck::sha256 $deck]
    unset -nocomplain gw::char::states($key)
    set path [gw::pool::cache_path $key]
    set saved [expr {[file exists $path] ? [gw::read_text $path] : ""}]
    gw::write_text $path [dict create state $state]
    try {
        set code [catch {gw::char::written_state $::flop $case QN $::load 2.0 "the test case"} message]
    } finally {
        unset -nocomplain gw::char::states($key)
        if {$saved eq ""} { file delete $path } else { gw::write_text $path $saved }
    }
    list $code $message
}

test restart-output-between-rails {a prefix that leaves QN just past 10 % of VDD from both rails stops} -body {
    list [cached_prefix $stores_one {qn 0.6299 xdut.n_13_1 0.15}] \
        [cached_prefix $stores_one {qn 0.0701 xdut.n_13_1 0.15}]
} -result {{1 {the test case: the prefix leaves qn at 0.6299 V, not at a rail}} {1 {the test case: the prefix leaves qn at 0.0701 V, not at a rail}}}

test restart-output-inside-limit {a prefix that leaves QN just under 10 % of VDD from its rail is taken} -body {
    list [lindex [cached_prefix $stores_one {qn 0.6301 xdut.n_13_1 0.15}] 0] \
        [lindex [cached_prefix $stores_zero {qn 0.0699 xdut.n_13_1 0.15}] 0]
} -result {0 0}

test restart-no-output {a saved state without the output node stops} -body {
    cached_prefix $stores_one {xdut.n_13_1 0.15}
} -result {1 {the test case: the saved state has no output node qn}}

test restart-garbled-result {a cached prefix result that is not a node list stops} -body {
    cached_prefix $stores_one {qn}
} -result {1 {the test case: the saved state of the prefix is not a list of nodes and voltages}}

test restart-start-check-limit {the start check takes just under 10 % of VDD and stops just past it} -body {
    set start [dict create rail 1 what "the test case"]
    list [catch {gw::char::check_start $flop $start {v0 0.6301}}] \
        [catch {gw::char::check_start $flop $start {v0 0.6299}} message] $message \
        [catch {gw::char::check_start $flop [dict replace $start rail 0] {v0 0.0701}}] \
        [catch {gw::char::check_start $flop [dict replace $start rail 0] {v0 0.0699}}]
} -result {0 1 {the test case: the operating point puts the output at 0.6299 V, not at its stored rail of 0.7 V} 1 0}

test restart-start-check-exact {the start check takes an output exactly 10 % of VDD off its rail} -body {
    set start [dict create rail 0 what "the test case"]
    list [catch {gw::char::check_start $flop $start {v0 0.07}}] \
        [catch {gw::char::check_start $flop [dict replace $start rail 1] {v0 0.63}}]
} -result {0 0}

gw::pool::stop
set gw::verbose $verbose
file delete -force [file join /tmp gwtest-[pid]]
cleanupTests
