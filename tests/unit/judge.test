package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# judge reads only vdd from the context
set context [dict create vdd 0.7]

# verdict exact, margin to 1e-9 of its unit
proc verdictMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach {verdict margin} $expected {got_verdict got_margin} $actual {
        if {$verdict ne $got_verdict} { return 0 }
        if {$margin eq "none" || $got_margin eq "none"} {
            if {$margin ne $got_margin} { return 0 }
            continue
        }
        if {abs($margin - $got_margin) > 1e-9} { return 0 }
    }
    return 1
}
customMatch verdict verdictMatch

test judge-delay-ratio-limit {a delay of exactly 1.1 times the reference passes with no margin left} -body {
    gw::char::judge $context delay 1 {vend 0.7 dq 110e-12} 100e-12
} -match verdict -result {pass 0.0}

test judge-delay-ratio-past {a delay 0.01 ps past 1.1 times the reference fails by 0.01 ps} -body {
    gw::char::judge $context delay 1 {vend 0.7 dq 110.01e-12} 100e-12
} -match verdict -result {fail -0.01}

test judge-delay-margin {the margin is the delay left below 1.1 times the reference, in ps} -body {
    list {*}[gw::char::judge $context delay 1 {vend 0.7 dq 80e-12} 100e-12] \
         {*}[gw::char::judge $context delay 0 {vend 0.0 dq 140e-12} 100e-12]
} -match verdict -result {pass 30.0 fail -30.0}

test judge-delay-no-edge {no output crossing fails with no margin} -body {
    gw::char::judge $context delay 0 {vend 0.0} 100e-12
} -match verdict -result {fail none}

test judge-delay-end-rail {the output must end within 10 % of the expected rail} -body {
    list {*}[gw::char::judge $context delay 1 {vend 0.63 dq 50e-12} 100e-12] \
         {*}[gw::char::judge $context delay 1 {vend 0.6299 dq 50e-12} 100e-12] \
         {*}[gw::char::judge $context delay 0 {vend 0.0699 dq 50e-12} 100e-12] \
         {*}[gw::char::judge $context delay 0 {vend 0.0701 dq 50e-12} 100e-12]
} -match verdict -result {pass 60.0 fail none pass 60.0 fail none}

test judge-delay-returned {an output that crossed in time and came back has no margin} -body {
    gw::char::judge $context delay 1 {vend 0.02 dq 26.6e-12} 26e-12
} -match verdict -result {fail none}

test judge-quiet-high {a stored one may dip to 90 % of the rail and no further} -body {
    list {*}[gw::char::judge $context quiet 1 {vend 0.7 vmax 0.7 vmin 0.63} ""] \
         {*}[gw::char::judge $context quiet 1 {vend 0.7 vmax 0.7 vmin 0.6299} ""]
} -match verdict -result {pass 0.0 fail -0.0001}

test judge-quiet-low {a stored zero may rise to just under 10 % of the rail} -body {
    list {*}[gw::char::judge $context quiet 0 {vend 0 vmax 0.0699 vmin 0} ""] \
         {*}[gw::char::judge $context quiet 0 {vend 0 vmax 0.0701 vmin 0} ""]
} -match verdict -result {pass 0.0001 fail -0.0001}

test judge-rail-limit-exact {an output exactly 10 % of VDD off its rail still counts as on it} -body {
    list {*}[gw::char::judge $context quiet 0 {vend 0 vmax 0.07 vmin 0} ""] \
         {*}[gw::char::judge $context delay 0 {vend 0.07 dq 50e-12} 100e-12]
} -match verdict -result {pass 0.0 pass 60.0}

test judge-quiet-margin {the quiet margin is the swing left, in V, in both senses} -body {
    list {*}[gw::char::judge $context quiet 1 {vend 0.7 vmax 0.71 vmin 0.68} ""] \
         {*}[gw::char::judge $context quiet 0 {vend 0.7 vmax 0.7 vmin 0} ""]
} -match verdict -result {pass 0.05 fail -0.63}

test judge-quiet-garbled {a run missing its measurement is an error, not a pass} -body {
    gw::char::judge $context quiet 0 {vend 0} ""
} -returnCodes error -match glob -result *vmax*

test judge-test-unknown {an unknown pass test in a template is an error} -body {
    gw::char::test_kind flop_maybe
} -returnCodes error -match glob -result {*flop_maybe*}

test judge-test-leads {setup offsets lead the clock and hold offsets lag it} -body {
    lmap test {flop_setup latch_setup flop_capture flop_hold latch_hold} {
        dict get [gw::char::test_kind $test] lead
    }
} -result {1 1 -1 -1 -1}

test judge-larger-both-orders {the hold table takes the larger case in either order} -body {
    set first {{1.0 -2.0} {3.5 4.0}}
    set second {{0.5 -1.0} {4.0 4.0}}
    list [gw::char::larger $first $second] [gw::char::larger $second $first]
} -result {{{1.0 -1.0} {4.0 4.0}} {{1.0 -1.0} {4.0 4.0}}}

# The reference run of a delay test, with its deck and run stubbed. The kit's
# TT header gives the ramps that place the ample offset.
set header [gw::kit::read_header [gw::kit::library_file TT]]
set reference_context [dict create header $header vdd 0.7 cell DFFHQNx1_ASAP7_75t_R]
set reference_spec {type setup_rising output QN}
set reference_case {test flop_setup expect 0}
proc reference_with {values} {
    rename gw::char::constraint_deck ::saved_constraint_deck
    rename gw::char::run_probe ::saved_run_probe
    proc gw::char::constraint_deck {args} { return {} }
    proc gw::char::run_probe {context built {kind ""}} [list return $values]
    try {
        return [gw::char::constraint_reference $::reference_context $::reference_spec $::reference_case 40 40 2.0]
    } finally {
        rename gw::char::constraint_deck {}
        rename gw::char::run_probe {}
        rename ::saved_constraint_deck gw::char::constraint_deck
        rename ::saved_run_probe gw::char::run_probe
    }
}

test judge-reference-rail-limit {a reference run that ends exactly 10 % of VDD off its rail gives its delay} -body {
    reference_with {vend 0.07 dq 30e-12}
} -result 30e-12

test judge-reference-rail-past {a reference run that ends just past 10 % of VDD off its rail stops the table} -body {
    reference_with {vend 0.0701 dq 30e-12}
} -returnCodes error -match glob -result {*reference run with ample margin does not write QN to 0*}

test judge-reference-no-edge {a reference run with no output edge stops the table} -body {
    reference_with {vend 0.0}
} -returnCodes error -match glob -result {*reference run with ample margin*}

cleanupTests
