# threshold bisection for setup, hold, recovery, removal and pulse width

namespace eval gw::search {
    namespace export bisect guess
}

interp alias {} ::gw::search::Fail {} ::gw::fail_module SEARCH

interp alias {} ::gw::search::IsNumber {} ::gw::is_number

# Call the probe once at x in bisect's caller's context, counting the step in
# the caller's variable stepsVar and checking the result.  ctx is
# {probe maxSteps description}; the caller's lo and hi go into messages.
proc gw::search::Call {ctx stepsVar x} {
    upvar 1 $stepsVar steps lo lo hi hi
    lassign $ctx probe maxSteps what
    if {$steps >= $maxSteps} {
        Fail STEPS "bisect: no result after $steps steps ($what, bracket $lo .. $hi, next probe at $x)"
    }
    incr steps
    set r [uplevel 2 [list {*}$probe $x]]
    if {$r ne "1" && $r ne "0"} {
        Fail PROBE "bisect: probe returned \"$r\" at $x, expected 1 or 0"
    }
    return $r
}

# gw::search::bisect probe guess ?-bracket 16? ?-resolution 0.25?
#                    ?-doublings 8? ?-steps 24?
# Returns {value <passing edge hi> lo <failing edge> steps <probe calls>}.
proc gw::search::bisect {probe guess args} {
    set opt [dict create -bracket 16 -resolution 0.25 -doublings 8 -steps 24]
    if {[llength $args] % 2} {
        Fail ARG "bisect: options must be option/value pairs: $args"
    }
    foreach {name value} $args {
        if {![dict exists $opt $name]} {
            Fail ARG "bisect: unknown option \"$name\", expected one of [join [dict keys $opt] {, }]"
        }
        dict set opt $name $value
    }
    if {![IsNumber $guess]} {
        Fail ARG "bisect: guess is not a number: \"$guess\""
    }
    set bracket [dict get $opt -bracket]
    set resolution [dict get $opt -resolution]
    set doublings [dict get $opt -doublings]
    set maxSteps [dict get $opt -steps]
    foreach {name v} [list -bracket $bracket -resolution $resolution] {
        if {![IsNumber $v] || $v <= 0} {
            Fail ARG "bisect: $name must be a positive number, got \"$v\""
        }
    }
    if {![string is entier -strict $doublings] || $doublings < 0} {
        Fail ARG "bisect: -doublings must be a non-negative integer, got \"$doublings\""
    }
    if {![string is entier -strict $maxSteps] || $maxSteps < 1} {
        Fail ARG "bisect: -steps must be a positive integer, got \"$maxSteps\""
    }

    set steps 0
    set lo [expr {$guess - $bracket / 2.0}]
    set hi [expr {$guess + $bracket / 2.0}]
    set ctx [list $probe $maxSteps "guess $guess"]
    set loPass [Call $ctx steps $lo]
    set hiPass [Call $ctx steps $hi]
    if {$loPass && !$hiPass} {
        Fail MONOTONIC "bisect: probe passes at $lo but fails at $hi (guess $guess)"
    }

    # Widen until lo fails and hi passes.
    set w [expr {double($bracket)}]
    set moves 0
    while {$loPass || !$hiPass} {
        if {$moves >= $doublings} {
            Fail BRACKET "bisect: bracket never closed after $moves doublings (guess $guess, last bracket $lo .. $hi, [expr {$loPass ? {both pass} : {both fail}}])"
        }
        incr moves
        if {$loPass} {
            # Both pass: the threshold is lower.
            set hi $lo
            set lo [expr {$lo - $w}]
            set loPass [Call $ctx steps $lo]
        } else {
            # Both fail: the threshold is higher.
            set lo $hi
            set hi [expr {$hi + $w}]
            set hiPass [Call $ctx steps $hi]
        }
        set w [expr {$w * 2}]
    }

    # Halve until the bracket is within the resolution.
    while {$hi - $lo > $resolution} {
        set at [expr {($lo + $hi) / 2.0}]
        if {[Call $ctx steps $at]} { set hi $at } else { set lo $at }
    }
    return [dict create value $hi lo $lo steps $steps]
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
