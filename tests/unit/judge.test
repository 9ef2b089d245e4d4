package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# judge reads only vdd from the context
set context [dict create vdd 0.7]

test judge-delay-ratio-limit {a delay of exactly 1.1 times the reference passes} -body {
    gw::char::judge $context delay 1 {vend 0.7 dq 110e-12} 100e-12
} -result 1

test judge-delay-ratio-past {a delay just past 1.1 times the reference fails} -body {
    gw::char::judge $context delay 1 {vend 0.7 dq 110.01e-12} 100e-12
} -result 0

test judge-delay-no-edge {no output crossing fails} -body {
    gw::char::judge $context delay 0 {vend 0.0} 100e-12
} -result 0

test judge-delay-end-rail {the output must end within 10 % of the expected rail} -body {
    list [gw::char::judge $context delay 1 {vend 0.63 dq 50e-12} 100e-12] \
         [gw::char::judge $context delay 1 {vend 0.6299 dq 50e-12} 100e-12] \
         [gw::char::judge $context delay 0 {vend 0.0699 dq 50e-12} 100e-12] \
         [gw::char::judge $context delay 0 {vend 0.0701 dq 50e-12} 100e-12]
} -result {1 0 1 0}

test judge-quiet-high {a stored one may dip to 90 % of the rail and no further} -body {
    list [gw::char::judge $context quiet 1 {vend 0.7 vmax 0.7 vmin 0.63} ""] \
         [gw::char::judge $context quiet 1 {vend 0.7 vmax 0.7 vmin 0.6299} ""]
} -result {1 0}

test judge-quiet-low {a stored zero may rise to just under 10 % of the rail} -body {
    list [gw::char::judge $context quiet 0 {vend 0 vmax 0.0699 vmin 0} ""] \
         [gw::char::judge $context quiet 0 {vend 0 vmax 0.0701 vmin 0} ""]
} -result {1 0}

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
