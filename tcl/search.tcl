# threshold search for setup, hold, recovery, removal and pulse width
#
# A larger offset is the easier one. Each run returns a verdict and a signed
# margin, and the search keeps a bracket whose lower edge fails and whose
# upper edge passes until the two are one grid step apart.

namespace eval gw::search {
    namespace export threshold confirmed guess extrapolate
}

interp alias {} ::gw::search::Fail {} ::gw::fail_module SEARCH

interp alias {} ::gw::search::IsNumber {} ::gw::is_number

# A probe answers {pass MARGIN} or {fail MARGIN}. MARGIN is a finite number in
# the test's own unit, or the word none for a run that failed for a reason
# other than its margin. A failing run with a margin of zero or more is taken
# as none, because its margin says nothing about where the edge lies.
proc gw::search::Verdict {result x what} {
    if {[catch {llength $result} length] || $length != 2} {
        Fail PROBE "probe at $x ($what) returned \"$result\", expected a verdict and a margin"
    }
    lassign $result verdict margin
    if {$verdict ni {pass fail}} {
        Fail PROBE "probe at $x ($what) returned the verdict \"$verdict\", expected pass or fail"
    }
    if {$margin eq "none"} {
        if {$verdict eq "pass"} {
            Fail PROBE "probe at $x ($what) passed with no margin"
        }
        return [list 0 none]
    }
    if {![IsNumber $margin]} {
        Fail PROBE "probe at $x ($what) returned the margin \"$margin\", expected a number or none"
    }
    if {$verdict eq "pass"} {
        if {$margin < 0} {
            Fail PROBE "probe at $x ($what) passed with the negative margin $margin"
        }
        return [list 1 $margin]
    }
    if {$margin >= 0} { return [list 0 none] }
    return [list 0 $margin]
}

# Grid point k through the guess, without the rounding noise of the sum.
proc gw::search::At {guess resolution k} {
    return [expr {double([format %.10g [expr {$guess + $k * $resolution}]])}]
}

# A bracket is closed when it is no wider than the resolution.
proc gw::search::closed {lo hi resolution} {
    expr {$hi - $lo <= $resolution * (1.0 + 1e-9)}
}

proc gw::search::Options {args} {
    set options [dict create -resolution 0.25 -inner 1.0 -growth 4 -runs 24 \
        -lower "" -upper "" -what ""]
    if {[llength $args] % 2} {
        Fail ARG "threshold: options must be option and value pairs: $args"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            Fail ARG "threshold: unknown option \"$name\", expected one of [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    foreach name {-resolution -inner -growth} {
        set value [dict get $options $name]
        if {![IsNumber $value] || $value <= 0} {
            Fail ARG "threshold: $name must be a positive number, got \"$value\""
        }
    }
    if {[dict get $options -growth] < 1} {
        Fail ARG "threshold: -growth must be at least 1"
    }
    set runs [dict get $options -runs]
    if {![string is entier -strict $runs] || $runs < 1} {
        Fail ARG "threshold: -runs must be a positive integer, got \"$runs\""
    }
    foreach name {-lower -upper} {
        if {![IsNumber [dict get $options $name]]} {
            Fail ARG "threshold: $name must be a number, got \"[dict get $options $name]\""
        }
    }
    if {[dict get $options -lower] >= [dict get $options -upper]} {
        Fail ARG "threshold: -lower [dict get $options -lower] is not below -upper [dict get $options -upper]"
    }
    return $options
}

# gw::search::threshold probe guess -lower L -upper U ?-resolution 0.25?
#     ?-inner 1.0? ?-growth 4? ?-runs 24? ?-what TEXT?
#
# Runs lie on the grid of -resolution through the guess, between -lower and
# -upper (the ample offset of the reference run, or the wide pulse). Returns
# {value PASSING lo FAILING runs N margin M lo_margin M trace {{x verdict margin} ...}},
# where lo_margin is none when the failing edge had no margin.
proc gw::search::threshold {probe guess args} {
    set options [Options {*}$args]
    if {![IsNumber $guess]} {
        Fail ARG "threshold: guess is not a number: \"$guess\""
    }
    set resolution [dict get $options -resolution]
    set inner [dict get $options -inner]
    set growth [dict get $options -growth]
    set limit [dict get $options -runs]
    set what [dict get $options -what]
    if {$what eq ""} { set what "guess $guess" }

    # grid indexes of the outermost runs allowed
    set kmin [expr {entier(ceil(([dict get $options -lower] - $guess) / $resolution - 1e-9))}]
    set kmax [expr {entier(floor(([dict get $options -upper] - $guess) / $resolution + 1e-9))}]
    if {$kmin > $kmax} {
        Fail ARG "threshold: no grid point through $guess lies between -lower and -upper ($what)"
    }

    set runs 0
    set trace {}
    set run [list apply {{probe guess resolution limit what runsVar traceVar k} {
        upvar 1 $runsVar runs $traceVar trace
        set x [gw::search::At $guess $resolution $k]
        if {$runs >= $limit} {
            Fail RUNS "no result after $runs runs ($what, next run at [format %.4f $x])"
        }
        incr runs
        set result [uplevel 2 [list {*}$probe $x]]
        lassign [gw::search::Verdict $result $x $what] pass margin
        lappend trace [list $x [expr {$pass ? "pass" : "fail"}] $margin]
        return [list $pass $margin]
    } ::gw::search} $probe $guess $resolution $limit $what runs trace]

    # first run at the guess, then a step that grows until the verdict changes
    set k [expr {max($kmin, min($kmax, 0))}]
    lassign [{*}$run $k] pass margin
    if {$pass} {
        set khi $k; set mhi $margin; set direction -1; set edge $kmin
    } else {
        set klo $k; set mlo $margin; set direction 1; set edge $kmax
    }
    set step 1.0
    while {1} {
        if {$k == $edge} {
            Fail EDGE "the run at [format %.4f [At $guess $resolution $k]] ps still [expr {$pass ? "passes" : "fails"}] at the limit of the search ($what)"
        }
        set next [expr {$k + $direction * entier($step)}]
        if {$direction > 0} { set next [expr {min($next, $edge)}] } else { set next [expr {max($next, $edge)}] }
        lassign [{*}$run $next] now value
        if {$now} { set khi $next; set mhi $value } else { set klo $next; set mlo $value }
        if {$now != $pass} break
        set k $next
        set step [expr {$step * $growth}]
    }

    # Midpoints while the bracket is wide, regula falsi with the Illinois
    # correction inside it. A wide bracket is left to halving, because a
    # quiet margin is small when passing and large when failing.
    set flo $mlo
    set fhi $mhi
    set kept ""
    while {![closed [expr {$klo * $resolution}] [expr {$khi * $resolution}] $resolution]} {
        set next [expr {($klo + $khi) / 2}]
        set secant 0
        if {($khi - $klo) * $resolution <= $inner * (1.0 + 1e-9) && $flo ne "none" && $fhi ne "none"} {
            set estimate [expr {$khi - $fhi * ($khi - $klo) / double($fhi - $flo)}]
            if {$estimate >= $klo && $estimate <= $khi} {
                set next [expr {max($klo + 1, min($khi - 1, round($estimate)))}]
                set secant 1
            }
        }
        lassign [{*}$run $next] now value
        if {$now} {
            set khi $next; set mhi $value; set fhi $value
            if {$secant && $kept eq "lo"} { set flo [expr {$flo / 2.0}] }
            set kept lo
        } else {
            set klo $next; set mlo $value; set flo $value
            if {$secant && $kept eq "hi" && $fhi ne "none"} { set fhi [expr {$fhi / 2.0}] }
            set kept hi
        }
        if {!$secant} { set kept "" }
    }
    return [dict create value [At $guess $resolution $khi] lo [At $guess $resolution $klo] \
        runs $runs margin $mhi lo_margin $mlo trace $trace]
}

# gw::search::confirmed probe guess confirm ?threshold options?
#
# A threshold whose result must also pass at the points that the command
# prefix confirm gives for it (confirm RESULT, with the dict of the
# threshold, returns a list of points, perhaps empty).
# A failure there starts the search again from that point, with the point
# as the lower limit, so a passing island is not returned when a confirmation
# point falls in the failing band above it. Returns the dict of the last
# threshold, with runs counting every run and restarts the number of new
# starts.
proc gw::search::confirmed {probe guess confirm args} {
    set options [Options {*}$args]
    if {[dict get $options -what] eq ""} { dict set options -what "guess $guess" }
    set runs 0
    set restarts 0
    set limit [dict get $options -runs]
    while {1} {
        set result [uplevel 1 [list gw::search::threshold $probe $guess {*}[dict get $options]]]
        incr runs [dict get $result runs]
        set failed ""
        foreach point [uplevel 1 [list {*}$confirm $result]] {
            incr runs
            set answer [uplevel 1 [list {*}$probe $point]]
            lassign [Verdict $answer $point [dict get $options -what]] pass
            if {!$pass} { set failed $point; break }
        }
        if {$failed eq ""} break
        incr restarts
        if {$restarts > $limit} {
            Fail RUNS "still failing above the result after $restarts new starts ([dict get $options -what])"
        }
        set guess $failed
        dict set options -lower $failed
    }
    dict set result runs $runs
    dict set result restarts $restarts
    return $result
}

# gw::search::guess xs ys x default -- start point for the next point of a
# row: default with no previous points, the last y with one, otherwise the
# straight line through the last two (xs, ys) extended to x.
proc gw::search::guess {xs ys x default} {
    if {[catch {llength $xs} nx] || [catch {llength $ys} ny]} {
        Fail ARG "guess: xs and ys must be lists"
    }
    if {$nx != $ny} {
        Fail ARG "guess: $nx xs but $ny ys"
    }
    foreach v [concat $xs $ys [list $x]] {
        if {![IsNumber $v]} {
            Fail ARG "guess: not a number: \"$v\""
        }
    }
    if {$nx == 0} {
        if {![IsNumber $default]} {
            Fail ARG "guess: default is not a number: \"$default\""
        }
        return $default
    }
    if {$nx == 1} {
        return [lindex $ys 0]
    }
    lassign [lrange $xs end-1 end] x0 x1
    lassign [lrange $ys end-1 end] y0 y1
    if {$x1 == $x0} {
        Fail ARG "guess: last two xs are equal ($x0)"
    }
    return [expr {$y1 + ($y1 - $y0) * (double($x) - $x1) / ($x1 - $x0)}]
}

# gw::search::extrapolate ys default -- start point for the next point along
# the edge of a constraint table, from the points before it on the same row
# or column. The kit's slew index doubles from point to point, so we
# extrapolate in the index (the logarithm of the slew): a parabola through
# the last three points, a line through two, the last value of one, and the
# default with none.
proc gw::search::extrapolate {ys default} {
    if {[catch {llength $ys} count]} {
        Fail ARG "extrapolate: ys must be a list"
    }
    foreach v [concat $ys [list $default]] {
        if {![IsNumber $v]} {
            Fail ARG "extrapolate: not a number: \"$v\""
        }
    }
    switch -- $count {
        0 { return [expr {double($default)}] }
        1 { return [expr {double([lindex $ys 0])}] }
        2 {
            lassign $ys y0 y1
            return [expr {2.0 * $y1 - $y0}]
        }
    }
    lassign [lrange $ys end-2 end] y0 y1 y2
    return [expr {3.0 * $y2 - 3.0 * $y1 + $y0}]
}
