package require tcltest 2; namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require gatewear

# Scripted margins, no ngspice. Each model passes at and above its edge.

# margin grows by one unit a ps from the edge
proc smooth {edge x} {
    set margin [expr {$x - $edge}]
    if {$margin >= 0} { return [list pass $margin] }
    return [list fail $margin]
}

# Clock-to-output delay that runs away near the edge, as a flop going
# metastable. Reference 50 ps, limit 1.1 times. Below the edge the flop never
# captures, so there is no margin. The delay test passes from edge + 0.39 ps.
proc runaway {edge x} {
    if {$x < $edge} { return {fail none} }
    set delay [expr {50.0 + 2.0 / ($x - $edge + 0.01)}]
    set margin [expr {55.0 - $delay}]
    if {$margin >= 0} { return [list pass $margin] }
    return [list fail $margin]
}

proc no_fail_margin {edge x} {
    if {$x < $edge} { return {fail none} }
    return [list pass [expr {$x - $edge}]]
}

# A failing run that still carries a positive margin (it crossed in time
# and then fell back), which would throw a secant out of the bracket.
proc positive_fail {edge x} {
    if {$x < $edge} { return {fail 2.4} }
    return [list pass [expr {0.1 * ($x - $edge)}]]
}

# quiet test: a few tens of mV left when passing, 0.63 V short when failing
proc quiet {edge x} {
    if {$x < $edge} { return {fail -0.63} }
    return [list pass [expr {0.07 * (1.0 - exp(-($x - $edge) / 3.0))}]]
}

# margin that moves up and down on both sides of the edge
proc wobbly {edge x} {
    if {$x < $edge} { return [list fail [expr {-0.05 - abs(sin(7.0 * $x))}]] }
    return [list pass [expr {abs(cos(5.0 * $x))}]]
}

proc always {verdict x} {
    if {$verdict eq "pass"} { return {pass 1.0} }
    return {fail -1.0}
}

# The passing edge is returned and a failing run lies at most 0.25 ps below it.
proc closes {model edge result} {
    set value [dict get $result value]
    set lo [dict get $result lo]
    list [lindex [{*}$model $edge $value] 0] [lindex [{*}$model $edge $lo] 0] \
        [expr {$value - $lo <= 0.25 + 1e-9 && $value > $lo}]
}

# Every run after the bracket forms lies strictly inside the bracket of its
# time, and every run lies on the 0.25 ps grid through the guess.
proc well_placed {guess result} {
    set lo ""
    set hi ""
    foreach entry [dict get $result trace] {
        lassign $entry x verdict
        set units [expr {($x - $guess) / 0.25}]
        if {abs($units - round($units)) > 1e-6} { return "off the grid at $x" }
        if {$lo ne "" && $hi ne "" && ($x <= $lo || $x >= $hi)} { return "outside $lo .. $hi at $x" }
        if {$verdict eq "pass"} {
            if {$hi eq "" || $x < $hi} { set hi $x }
        } elseif {$lo eq "" || $x > $lo} {
            set lo $x
        }
    }
    return ok
}

proc search {model edge guess args} {
    gw::search::threshold [list $model $edge] $guess -lower -300 -upper 300 {*}$args
}

proc xs {result} { lmap entry [dict get $result trace] { lindex $entry 0 } }

test search-smooth {a smooth margin closes with the passing edge} -body {
    set r [search smooth 3.3 0]
    list [closes smooth 3.3 $r] [well_placed 0 $r] [dict get $r runs]
} -result {{pass fail 1} ok 7}

test search-smooth-trace {first run at the guess, steps of 0.25, 1 and 4 ps, a midpoint, then the secant} -body {
    # bracket 1.25 .. 5.25 is halved at 3.25 and 4.25. Inside 1 ps the secant
    # through (3.25, -0.05) and (4.25, 0.95) gives 3.30, and the nearest grid
    # point inside the bracket is 3.5.
    xs [search smooth 3.3 0]
} -result {0.0 0.25 1.25 5.25 3.25 4.25 3.5}

test search-illinois {the end kept twice by the secant has its margin halved} -body {
    # With the secant used over 4 ps the plain regula falsi creeps up from
    # the failing edge: 1.75 2.25 2.5 2.75 3.0 3.25 3.5, 11 runs. Halving the
    # margin of the passing edge kept at 5.25 skips 2.5 and 3.0.
    proc convex {edge x} {
        set margin [expr {exp($x - $edge) - 1.0}]
        if {$x >= $edge} { return [list pass $margin] }
        return [list fail $margin]
    }
    set r [search convex 3.3 0 -inner 4]
    list [xs $r] [closes convex 3.3 $r]
} -cleanup {
    rename convex {}
} -result {{0.0 0.25 1.25 5.25 1.75 2.25 2.75 3.25 3.5} {pass fail 1}}

test search-runaway {a delay that runs away near the edge closes above the metastable region} -body {
    set r [search runaway 12.0 10.0]
    list [closes runaway 12.0 $r] [well_placed 10.0 $r] [expr {[dict get $r value] >= 12.39}]
} -result {{pass fail 1} ok 1}

test search-no-fail-margin {no finite margin on the failing side} -body {
    set r [search no_fail_margin -7.1 0]
    list [closes no_fail_margin -7.1 $r] [well_placed 0 $r]
} -result {{pass fail 1} ok}

test search-positive-fail {a failing run with a positive margin never moves a run outside the bracket} -body {
    set r [search positive_fail 4.6 4.0]
    list [closes positive_fail 4.6 $r] [well_placed 4.0 $r]
} -result {{pass fail 1} ok}

test search-positive-fail-taken-as-none {the positive margin of a failing run is not kept} -body {
    set r [search positive_fail 4.6 4.0]
    lsort -unique [lmap entry [dict get $r trace] {
        expr {[lindex $entry 1] eq "fail" ? [lindex $entry 2] : "pass"}
    }]
} -result {none pass}

test search-quiet {a quiet margin small when passing and large when failing, 30 ps off} -body {
    # Six runs step down to -58.05 and six halvings bring the bracket to
    # -3.05 .. -2.05. The secant then lands next to the passing edge each
    # time (-2.3, -2.55, -2.8), one run more than halving would take.
    set r [search quiet -2.8 27.2]
    list [closes quiet -2.8 $r] [well_placed 27.2 $r] [lrange [xs $r] 12 end]
} -result {{pass fail 1} ok {-2.3 -2.55 -2.8}}

test search-wobbly {a margin that is not monotonic inside the bracket} -body {
    set r [search wobbly 1.37 0.5]
    list [closes wobbly 1.37 $r] [well_placed 0.5 $r]
} -result {{pass fail 1} ok}

test search-guess-30-above {a guess 30 ps above the edge} -body {
    set r [search smooth 5.1 35.1]
    list [closes smooth 5.1 $r] [well_placed 35.1 $r] [dict get $r runs]
} -result {{pass fail 1} ok 13}

test search-guess-30-below {a guess 30 ps below the edge} -body {
    set r [search smooth 5.1 -24.9]
    list [closes smooth 5.1 $r] [well_placed -24.9 $r] [dict get $r runs]
} -result {{pass fail 1} ok 14}

test search-guess-on-edge {a guess exactly on the edge takes two runs} -body {
    set r [search smooth 7.5 7.5]
    list [dict get $r value] [dict get $r lo] [dict get $r runs]
} -result {7.5 7.25 2}

test search-guess-just-below {a guess 0.1 ps below the edge takes two runs} -body {
    set r [search smooth 7.6 7.5]
    list [dict get $r value] [dict get $r lo] [dict get $r runs]
} -result {7.75 7.5 2}

test search-never-passes {a margin that never changes sign stops at the upper limit naming the case} -body {
    catch {gw::search::threshold {always fail} 0 -lower -40 -upper 40 -what "nokit setup rise at 10 ps"} message options
    list [dict get $options -errorcode] $message
} -result {{GATEWEAR SEARCH EDGE} {the run at 40.0000 ps still fails at the limit of the search (nokit setup rise at 10 ps)}}

test search-never-fails {a margin that never changes sign stops at the lower limit} -body {
    catch {gw::search::threshold {always pass} 0 -lower -40 -upper 40 -what "nokit hold"} message options
    list [dict get $options -errorcode] $message
} -result {{GATEWEAR SEARCH EDGE} {the run at -40.0000 ps still passes at the limit of the search (nokit hold)}}

test search-limit-run-count {runs grow to the limit, one run there, then stop} -body {
    set trace {}
    proc counting {x} { lappend ::trace $x; return {fail none} }
    catch {gw::search::threshold counting 0 -lower -40 -upper 40}
    set trace
} -cleanup {
    rename counting {}
} -result {0.0 0.25 1.25 5.25 21.25 40.0}

test search-limit-off-grid {the limit run is the last grid point inside the limit} -body {
    proc counting {x} { lappend ::trace $x; return {fail none} }
    set trace {}
    catch {gw::search::threshold counting 0.1 -lower -40 -upper 40}
    lindex $trace end
} -cleanup {
    rename counting {}
} -result 39.85

test search-guess-beyond-limit {a guess beyond the limit starts at the limit} -body {
    set r [gw::search::threshold {smooth 30.0} 80.0 -lower -50 -upper 50]
    list [lindex [xs $r] 0] [closes smooth 30.0 $r]
} -result {50.0 {pass fail 1}}

test search-closed-limit {a bracket of 0.25 ps is closed and one of 0.26 ps is not} -body {
    list [gw::search::closed 10.0 10.25 0.25] [gw::search::closed 10.0 10.26 0.25] \
        [gw::search::closed -3.5 -3.25 0.25]
} -result {1 0 1}

# Without a margin on the failing side every run after the bracket forms is a
# midpoint. From guess 0 the runs go 0, 0.25, 1.25, 5.25, 21.25, 85.25,
# 341.25, 1365.25 and 5461.25, all failing, and the tenth is at the limit.
# A limit of 9557.25 leaves a bracket of 4096 ps (2^14 grid steps), so 14
# halvings close it; a limit of 13653.25 leaves 2^15 grid steps.
test search-runs-24 {a search that needs exactly 24 runs ends} -body {
    set r [gw::search::threshold {no_fail_margin 7000.1} 0 -lower -9557.25 -upper 9557.25]
    list [dict get $r runs] [closes no_fail_margin 7000.1 $r]
} -result {24 {pass fail 1}}

test search-runs-25 {a search that would need a 25th run is an error} -body {
    catch {gw::search::threshold {no_fail_margin 7000.1} 0 -lower -13653.25 -upper 13653.25} message options
    list [dict get $options -errorcode] [string match {no result after 24 runs (guess 0, next run at *)} $message]
} -result {{GATEWEAR SEARCH RUNS} 1}

test search-runs-option {the run limit is an option} -body {
    catch {gw::search::threshold {no_fail_margin 7000.1} 0 -lower -9557.25 -upper 9557.25 -runs 23} message options
    list [dict get $options -errorcode] [string match {no result after 23 runs*} $message]
} -result {{GATEWEAR SEARCH RUNS} 1}

test search-probe-no-margin {a probe that answers with a bare verdict stops the search} -body {
    gw::search::threshold {apply {x {return pass}}} 0 -lower -10 -upper 10
} -returnCodes error -result {probe at 0.0 (guess 0) returned "pass", expected a verdict and a margin}

test search-probe-empty {a probe that answers nothing stops the search} -body {
    gw::search::threshold {apply {x {return ""}}} 0 -lower -10 -upper 10
} -returnCodes error -match glob -result {*returned "", expected a verdict and a margin}

test search-probe-garbled-margin {a garbled margin stops the search} -body {
    list [catch {gw::search::threshold {apply {x {return {fail -0.2V}}}} 0 -lower -10 -upper 10} m1] $m1 \
         [catch {gw::search::threshold {apply {x {return {pass NaN}}}} 0 -lower -10 -upper 10} m2] $m2
} -result {1 {probe at 0.0 (guess 0) returned the margin "-0.2V", expected a number or none} 1 {probe at 0.0 (guess 0) returned the margin "NaN", expected a number or none}}

test search-probe-garbled-verdict {a verdict other than pass or fail stops the search} -body {
    gw::search::threshold {apply {x {return {1 0.5}}}} 0 -lower -10 -upper 10
} -returnCodes error -result {probe at 0.0 (guess 0) returned the verdict "1", expected pass or fail}

test search-probe-pass-none {a passing run must carry a margin} -body {
    gw::search::threshold {apply {x {return {pass none}}}} 0 -lower -10 -upper 10
} -returnCodes error -result {probe at 0.0 (guess 0) passed with no margin}

test search-probe-pass-negative {a passing run with a negative margin stops the search} -body {
    gw::search::threshold {apply {x {return {pass -0.01}}}} 0 -lower -10 -upper 10
} -returnCodes error -result {probe at 0.0 (guess 0) passed with the negative margin -0.01}

test search-probe-error {an error from the probe propagates unchanged} -body {
    catch {gw::search::threshold {apply {x {error "sim died at $x" {} {NGSPICE FAIL}}}} 0 -lower -10 -upper 10} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{sim died at 0.0} {NGSPICE FAIL}}

test search-options {limits must be numbers with the lower below the upper} -body {
    list [catch {gw::search::threshold {smooth 1} 0 -upper 10} m1] $m1 \
         [catch {gw::search::threshold {smooth 1} 0 -lower 10 -upper 10} m2] $m2 \
         [catch {gw::search::threshold {smooth 1} x -lower 0 -upper 10} m3] $m3
} -result {1 {threshold: -lower must be a number, got ""} 1 {threshold: -lower 10 is not below -upper 10} 1 {threshold: guess is not a number: "x"}}

test search-caller-namespace {probe names resolve in the caller's namespace} -body {
    namespace eval ::searchtest {
        proc p {x} { if {$x >= 1} { list pass [expr {$x - 1}] } else { list fail [expr {$x - 1}] } }
        dict get [gw::search::threshold p 0 -lower -10 -upper 10] value
    }
} -cleanup {
    namespace delete ::searchtest
} -result 1.0

test search-coroutine {the search runs inside a coroutine whose probe yields} -body {
    proc yprobe {x} { yield $x; smooth 3.3 $x }
    set yields 0
    set r [coroutine co gw::search::threshold yprobe 0 -lower -10 -upper 10]
    while {[llength [info commands co]]} {
        incr yields
        set r [co]
    }
    list $yields [dict get $r runs] [dict get $r value]
} -cleanup {
    rename yprobe {}
} -result {7 7 3.5}

# A passing island (185 to 205) below a failing band (205 to 256), as a runt
# low pulse shows on DFFHQNx1 at 320 ps.
proc island {x} {
    if {$x < 185.0} { return {fail none} }
    if {$x < 205.0} { return [list pass [expr {21.0 - ($x - 185.0)}]] }
    if {$x < 256.0} { return {fail -10.0} }
    return [list pass [expr {($x - 256.0) * 0.5}]]
}

proc above {result} {
    set value [dict get $result value]
    set points {}
    for {set k 1} {$k <= 8} {incr k} {
        set point [expr {$value * pow(1.05, $k)}]
        if {$point > 1.5 * $value} break
        lappend points $point
    }
    return $points
}

test search-confirmed-island {a result below a failing band is run again above the band} -body {
    set r [gw::search::confirmed island 190.0 above -lower 0 -upper 1000]
    # the search closes at 185.0, 194.25 and 203.96 pass, 214.16 fails, and
    # the new search from 214.16 closes just above 256
    list [dict get $r restarts] [expr {[dict get $r value] >= 256.0 && [dict get $r value] - [dict get $r lo] <= 0.25}] \
        [lindex [island [dict get $r lo]] 0]
} -result {1 1 fail}

test search-confirmed-runs {runs count the first search, the confirmations and the new search} -body {
    set plain [gw::search::threshold island 190.0 -lower 0 -upper 1000]
    set again [gw::search::threshold island 214.16062500000002 -lower 214.16062500000002 -upper 1000]
    set r [gw::search::confirmed island 190.0 above -lower 0 -upper 1000]
    expr {[dict get $r runs] == [dict get $plain runs] + 3 + [dict get $again runs] + [llength [above $again]]}
} -result 1

test search-confirmed-nothing {with nothing to confirm it is the plain search} -body {
    set r [gw::search::confirmed {smooth 3.3} 0 {apply {result {return {}}}} -lower -10 -upper 10]
    list [dict get $r value] [dict get $r runs] [dict get $r restarts]
} -result {3.5 7 0}

test search-confirmed-garbled {a garbled answer at a confirmation point stops the search} -body {
    proc half {x} { if {$x > 5.5} { return pass } ; smooth 3.3 $x }
    gw::search::confirmed half 0 {apply {result {return {6.0}}}} -lower -10 -upper 10
} -cleanup {
    rename half {}
} -returnCodes error -result {probe at 6.0 (guess 0) returned "pass", expected a verdict and a margin}

test search-confirmed-never {a confirmation that fails after every new start ends in an error} -body {
    # passing islands 5 ps wide every 10 ps, and a confirmation 5 ps above
    proc comb {x} {
        if {fmod($x, 10.0) >= 5.0} { return {pass 1.0} }
        return {fail -1.0}
    }
    catch {gw::search::confirmed comb 2 {apply {result {list [expr {[dict get $result value] + 5.0}]}}} -lower 0 -upper 1000} message options
    list [dict get $options -errorcode] $message
} -cleanup {
    rename comb {}
} -result {{GATEWEAR SEARCH RUNS} {still failing above the result after 25 new starts (guess 2)}}

test search-guess-none {no previous points: the default} -body {
    gw::search::guess {} {} 40 12.5
} -result 12.5

test search-guess-one {one previous point: its value} -body {
    gw::search::guess {10} {7} 40 12.5
} -result 7

test search-guess-two {two points with uneven spacing: line through them} -body {
    # slope (11-7)/(30-10) = 0.2; 11 + 0.2*(80-30) = 21
    gw::search::guess {10 30} {7 11} 80 12.5
} -result 21.0

test search-guess-three {three points: line through the last two only} -body {
    # slope (14-11)/(35-30) = 0.6; 14 + 0.6*(50-35) = 23
    gw::search::guess {10 30 35} {7 11 14} 50 12.5
} -result 23.0

test search-extrapolate-none {no previous points: the default} -body {
    gw::search::extrapolate {} 10
} -result 10.0

test search-extrapolate-one {one previous point: its value} -body {
    gw::search::extrapolate {-3.5} 10
} -result -3.5

test search-extrapolate-two {two points: a line in the index} -body {
    # 1.5 + (1.5 - 3.5) = -0.5
    gw::search::extrapolate {3.5 1.5} 10
} -result -0.5

test search-extrapolate-three {the parabola through the last three points only} -body {
    # last three 1.5 -1.75 -8.25: 3 * -8.25 - 3 * -1.75 + 1.5 = -18.0
    gw::search::extrapolate {3.5 1.5 -1.75 -8.25} 10
} -result -18.0

test search-extrapolate-garbled {a value that is not a number is an error} -body {
    gw::search::extrapolate {3.5 n/a} 10
} -returnCodes error -result {extrapolate: not a number: "n/a"}

cleanupTests
