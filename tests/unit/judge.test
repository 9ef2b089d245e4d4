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

cleanupTests
