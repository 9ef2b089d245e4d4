package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# Stand-in for a bisection. It hands out the scripted results in order and
# records the time step of every call.
proc scripted {step} {
    global script asked
    lappend asked $step
    set script [lassign $script value]
    return $value
}

proc converge_on {sequence} {
    global script asked
    set script $sequence
    set asked {}
    set result [gw::check::converge scripted]
    return [list $result $asked]
}

set square {index_1 {5 10 20 40 80 160 320} index_2 {1 2 4 8 16 32 64}
    values {{1 2 3 4 5 6 7} {1 2 3 4 5 6 7} {1 2 3 4 5 6 7} {1 2 3 4 5 6 7}
            {1 2 3 4 5 6 7} {1 2 3 4 5 6 7} {1 2 3 4 5 6 7}}}
set line {index_1 {5 10 20 40 80 160 320} values {1 2 3 4 5 6 7}}

test check-verdict-limit {exactly 2 ps apart is ok} -body {
    list [gw::check::verdict 10.0 12.0] [gw::check::verdict 12.0 10.0]
} -result {ok ok}

test check-verdict-beyond {2.01 ps apart either way is a miss} -body {
    list [gw::check::verdict 10.0 12.01] [gw::check::verdict 10.0 7.99]
} -result {miss miss}

test check-converge-third {settles on the second close pair} -body {
    converge_on {10.0 10.3 10.1}
} -result {{10.1 0.25} {1.0 0.5 0.25}}

test check-converge-first {a first pair within 0.24 ps settles} -body {
    converge_on {10.0 10.24}
} -result {{10.24 0.5} {1.0 0.5}}

test check-converge-boundary {a first pair exactly 0.25 ps apart does not settle} -body {
    converge_on {10.0 10.25 10.25}
} -result {{10.25 0.25} {1.0 0.5 0.25}}

test check-converge-moving {a result that keeps moving fails naming the time step} -body {
    converge_on {10.0 10.3 10.6 10.9}
} -returnCodes error -match glob -result {result still moves by * ps at a 0.125 ps time step}

test check-converge-moving-amount {the failure reports the last movement} -body {
    converge_on {10.0 10.3 10.6 10.9}
} -returnCodes error -result {result still moves by 0.300 ps at a 0.125 ps time step}

test check-points-square {7x7 table gives one grid point and one point between} -body {
    set points [gw::check::points $square]
    lassign $points grid between
    lassign $grid - grid_1 grid_2
    lassign $between - between_1 between_2
    list $points \
        [expr {$grid_1 in [dict get $square index_1]}] [expr {$grid_2 in [dict get $square index_2]}] \
        [expr {$between_1 in [dict get $square index_1]}] [expr {$between_2 in [dict get $square index_2]}]
} -result {{{grid 10 16} {between 60.0 3.0}} 1 1 0 0}

test check-points-line {1-D table gives one grid point and one point between} -body {
    set points [gw::check::points $line]
    lassign $points grid between
    list $points [expr {[lindex $grid 1] in [dict get $line index_1]}] \
        [expr {[lindex $between 1] in [dict get $line index_1]}]
} -result {{{grid 10 {}} {between 60.0 {}}} 1 0}

cleanupTests
