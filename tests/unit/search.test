package require tcltest 2; namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require gatewear

proc approxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($e - $a) > 1e-9 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch approx approxMatch

# Step-function probe: passes at or above the threshold.
proc step {threshold x} { expr {$x >= $threshold} }

# With the defaults (bracket 16) from guess 0 the first bracket is -8 .. 8.
# Moving up, move k probes hi_k = 8 + 16*(2^k - 1): hi_7 = 2040, hi_8 = 4088.
# Moving down, lo_k = -8 - 16*(2^k - 1): lo_7 = -2040, lo_8 = -4088.

test search-step {bisection finds a step at 3.3 within resolution} -body {
    set r [gw::search::bisect {step 3.3} 0]
    set v [dict get $r value]
    # -8 .. 8 is 16 wide; 6 halvings reach 0.25, plus the 2 bracket probes
    list [expr {$v >= 3.3}] [expr {$v - 3.3 <= 0.25}] [expr {[dict get $r lo] < 3.3}] \
         [expr {$v - [dict get $r lo] <= 0.25}] [dict get $r steps]
} -result {1 1 1 1 8}

test search-doublings-up-exact {threshold needing exactly 8 upward doublings} -body {
    # hi_7 = 2040 fails, hi_8 = 4088 passes; bracket 2040..4088 is 2048 wide,
    # 13 halvings reach 0.25: 2 + 8 + 13 = 23 steps
    set r [gw::search::bisect {step 4088} 0]
    list [dict get $r value] [dict get $r steps]
} -match approx -result {4088 23}

test search-doublings-up-one-more {threshold needing a 9th upward doubling} -body {
    gw::search::bisect {step 4088.5} 0
} -returnCodes error -match glob -result {*bracket never closed*guess 0*2040.0 .. 4088.0*}

test search-doublings-down-exact {threshold needing exactly 8 downward doublings} -body {
    # lo_7 = -2040 passes, lo_8 = -4088 fails
    set r [gw::search::bisect {step -4087.5} 0]
    set v [dict get $r value]
    list [expr {$v >= -4087.5 && $v - -4087.5 <= 0.25}] [dict get $r steps]
} -result {1 23}

test search-doublings-down-one-more {threshold needing a 9th downward doubling} -body {
    catch {gw::search::bisect {step -4088} 0} msg opts
    list [dict get $opts -errorcode] [string match {*bracket never closed*guess 0*-4088.0 .. -2040.0*} $msg]
} -result {{GATEWEAR SEARCH BRACKET} 1}

test search-steps-exact {a search needing exactly -steps probes succeeds} -body {
    dict get [gw::search::bisect {step 3.3} 0 -steps 8] steps
} -result 8

test search-steps-over {a search needing one probe more than -steps errors} -body {
    catch {gw::search::bisect {step 3.3} 0 -steps 7} msg opts
    list [dict get $opts -errorcode] [string match {*no result after 7 steps*} $msg]
} -result {{GATEWEAR SEARCH STEPS} 1}

test search-probe-bad-value {a probe returning neither 1 nor 0 is an error naming it} -body {
    gw::search::bisect {apply {x {return yes}}} 0
} -returnCodes error -match glob -result {*probe returned "yes"*}

test search-probe-error {an error from the probe propagates unchanged} -body {
    catch {gw::search::bisect {apply {x {error "sim died at $x" {} {NGSPICE FAIL}}}} 0} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{sim died at -8.0} {NGSPICE FAIL}}

test search-caller-namespace {probe names resolve in the caller's namespace} -body {
    namespace eval ::searchtest {
        proc p {x} { expr {$x >= 1} }
        dict get [gw::search::bisect p 0] value
    }
} -cleanup {
    namespace delete ::searchtest
} -match approx -result 1

test search-coroutine {bisect runs inside a coroutine whose probe yields} -body {
    proc yprobe {x} { yield $x; expr {$x >= 3.3} }
    set yields 0
    set r [coroutine co gw::search::bisect yprobe 0]
    while {[llength [info commands co]]} {
        incr yields
        set r [co]
    }
    list $yields [dict get $r steps] [expr {[dict get $r value] >= 3.3}]
} -cleanup {
    rename yprobe {}
} -result {8 8 1}

test search-guess-none {no previous points: the default} -body {
    gw::search::guess {} {} 40 12.5
} -result 12.5

test search-guess-one {one previous point: its value} -body {
    gw::search::guess {10} {7} 40 12.5
} -result 7

test search-guess-two {two points with uneven spacing: line through them} -body {
    # slope (11-7)/(30-10) = 0.2; 11 + 0.2*(80-30) = 21
    gw::search::guess {10 30} {7 11} 80 12.5
} -match approx -result 21

test search-guess-three {three points: line through the last two only} -body {
    # slope (14-11)/(35-30) = 0.6; 14 + 0.6*(50-35) = 23
    gw::search::guess {10 30 35} {7 11 14} 50 12.5
} -match approx -result 23

cleanupTests
