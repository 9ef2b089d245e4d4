# minimum pulse width searches
namespace eval gw::char {
    variable full_swing 0.9
    variable confirm_ratio 1.05
    variable confirm_span 1.5
}

# One run of a pulse on the clock pin of the given width (ps, half swing to half swing).
proc gw::char::pulse_deck {context spec edge slew width step} {
    set case [dict get $spec $edge]
    set output [dict get $spec output]
    set load [small_load $context $output]
    set pin [dict get $case pulse]
    set level [level_after [dict get $case init] [dict get $case prefix] $pin]
    set leading [expr {$edge eq "rise" ? 1 : 0}]
    if {$level == $leading} {
        gw::fail CELL "[dict get $context cell]: a $edge pulse on $pin must start from [expr {!$leading}]"
    }
    set start [probe_start $context $case $output $load $step \
        "[dict get $context cell] min_pulse_width $edge when [dict get $spec when] at [format %g $slew] ps"]
    set events [dict get $start events]
    set available [dict get $start available]
    lassign [ramp_parts $context $slew] half tail
    set first [expr {$available + $half}]
    set second [expr {$first + $width}]
    lappend events [list $pin $first $leading $slew] [list $pin $second [expr {!$leading}] $slew]
    set end [expr {$second + $tail + [settle $context $load]}]
    set points [sources $context [dict get $start init] $events]

    if {[dict get $case from] eq "leading"} {
        set from_time [expr {$first - $half}]; set from_value $leading
    } else {
        set from_time [expr {$second - $half}]; set from_value [expr {!$leading}]
    }
    lassign [crossing $context $pin $from_value] level_in input_edge
    set test [pulse_test $case]
    set expect [dict get $case expect]
    set out_edge [expr {$expect ? "rise" : "fall"}]
    # GCLK follows the measured CLK edge
    if {$test eq "gate_pulse"} { set out_edge $input_edge }
    set out [string tolower $output]
    set lines [list "meas tran vend find v($out) at=[ps [expr {$end - 1.0}]]" {echo "gwres vend $&vend"}]
    set names {vend}
    set optional {}
    if {$test eq "gate_close"} {
        set window "from=[ps [expr {$second - $half}]] to=[ps $end]"
        lappend lines "meas tran after_max max v($out) $window" "meas tran after_min min v($out) $window" \
            {echo "gwres after_max $&after_max"} {echo "gwres after_min $&after_min"}
        lappend names after_max after_min
    } else {
        lappend lines "meas tran dq trig v([string tolower $pin]) val=$level_in td=[ps $from_time] $input_edge=1 targ v($out) val=[threshold $context output_threshold_pct_$out_edge] td=[ps $from_time] $out_edge=1" \
            {echo "gwres dq $&dq"}
        lappend names dq
        lappend optional dq
    }
    if {$test eq "gate_pulse"} {
        set window "from=[ps [expr {$first - $half}]] to=[ps $end]"
        lappend lines "meas tran gmax max v($out) $window" "meas tran gmin min v($out) $window" \
            {echo "gwres gmax $&gmax"} {echo "gwres gmin $&gmin"}
        lappend names gmax gmin
    }
    lappend lines {*}[dict get $start measures]
    set title "[dict get $context cell] min_pulse_width $edge when [dict get $spec when], $pin [format %g $slew] ps, width [format %.4f $width] ps"
    set deck [single_run $context $title $points $out $load $step $end $lines [dict get $start include]]
    return [list $deck [list {*}$names {*}[dict get $start names]] $optional $start]
}

# A pulse case's pass test: write (the default) for a flop or latch, or one of
# the clock-gate tests gate_pulse and gate_close.
proc gw::char::pulse_test {case} {
    set test [expr {[dict exists $case test] ? [dict get $case test] : "write"}]
    if {$test ni {write gate_pulse gate_close}} { gw::fail CELL "unknown pulse pass test '$test'" }
    return $test
}

# Verdict of one pulse run against the wide pulse's delay.
proc gw::char::pulse_judge {context case values reference} {
    set test [pulse_test $case]
    if {$test eq "write"} { return [judge $context delay [dict get $case expect] $values $reference] }
    return [gate_pulse_judge $context $test [dict get $case expect] $values $reference]
}

proc gw::char::pulse_reference {context spec edge slew step} {
    set width [wide_pulse $context $slew]
    set values [run_probe $context [pulse_deck $context $spec $edge $slew $width $step] reference]
    set vdd [dict get $context vdd]
    set case [dict get $spec $edge]
    set expect [dict get $case expect]
    set what "[dict get $context cell] min_pulse_width $edge when [dict get $spec when]"
    if {[pulse_test $case] eq "gate_close"} {
        if {[lindex [pulse_judge $context $case $values ""] 0] ne "pass"} {
            gw::fail CHAR "$what: after a wide pulse GCLK does not stay at $expect"
        }
        return ""
    }
    if {![dict exists $values dq] || [off_rail $context [dict get $values vend] [expr {$expect ? $vdd : 0.0}]]} {
        gw::fail CHAR "$what: a wide pulse does not write the cell"
    }
    if {[lindex [pulse_judge $context $case $values [dict get $values dq]] 0] ne "pass"} {
        gw::fail CHAR "$what: GCLK does not repeat a wide pulse"
    }
    return [dict get $values dq]
}

# A pulse passes when it writes the expected value with a delay at most 1.1
# times that of a wide pulse. A width of zero or less is no pulse and fails.
proc gw::char::pulse_probe {context spec edge slew step reference width} {
    if {$width <= 0} { return {fail none} }
    set values [run_probe $context [pulse_deck $context $spec $edge $slew $width $step]]
    return [pulse_judge $context [dict get $spec $edge] $values $reference]
}

proc gw::char::wide_pulse {context slew} {
    return [expr {2.0 * [ramp_length $context $slew] + 300.0}]
}

# Share of the full swing that a pulse of this width reaches at this slew.
# A pulse narrower than its own ramps turns back before the far rail.
proc gw::char::pulse_swing {context slew width} {
    lassign [ramp_parts $context $slew] half
    set points [wave $context 0 [list [list $half 1 $slew] [list [expr {$half + $width}] 0 $slew]]]
    set top 0.0
    foreach {time value} $points { set top [expr {max($top, $value)}] }
    return [expr {$top / [dict get $context vdd]}]
}

# Widths above a pulse result that must pass as well. A pulse that does not
# reach 90 % of the swing can pass below a band of widths that fail, because
# the delay is then taken from a clock edge that starts part way up. On the
# DFFHQNx1 low pulse at 320 ps, 190 and 200 ps pass, 210 to 250 ps fail and
# 260 ps passes. Every such island seen had a lower edge at which the narrower
# pulse did not write the cell at all, while the wider one wrote it well
# inside the delay limit. So a result of that kind is run again at steps of
# 5 % up to 1.5 times its width, or until the pulse reaches 90 % of the swing.
# An edge at which the delay limit binds needs no such runs.
proc gw::char::confirm_widths {context slew wide result} {
    variable full_swing
    variable confirm_ratio
    variable confirm_span
    if {[dict get $result lo_margin] ne "none"} { return {} }
    set value [dict get $result value]
    set top [expr {min($value * $confirm_span, $wide)}]
    set widths {}
    set width $value
    while {[pulse_swing $context $slew $width] < $full_swing} {
        set width [expr {$width * $confirm_ratio}]
        if {$width > $top} break
        lappend widths [format %.4f $width]
    }
    return $widths
}

# Pulse widths run from zero, which fails without a run, to the wide pulse of
# the reference. Returns {value runs}.
proc gw::char::pulse_point {context spec edge slew guess {step ""}} {
    if {$step eq ""} { set step $::gw::char::constraint_step }
    set reference [pulse_reference $context $spec $edge $slew $step]
    set probe [list gw::char::pulse_probe $context $spec $edge $slew $step $reference]
    set wide [wide_pulse $context $slew]
    set result [gw::search::confirmed $probe $guess [list gw::char::confirm_widths $context $slew $wide] \
        -lower 0.0 -upper $wide \
        -what "[dict get $context cell] min_pulse_width $edge when [dict get $spec when] at [format %g $slew] ps"]
    return [list [dict get $result value] [dict get $result runs]]
}

proc gw::char::pulse_table {context spec edge slews} {
    set xs {}
    set ys {}
    set counts {}
    foreach slew $slews {
        set guess [gw::search::guess $xs $ys $slew 20.0]
        lassign [pulse_point $context $spec $edge $slew $guess] value count
        lappend xs $slew
        lappend ys $value
        lappend counts $count
    }
    return [list $ys $counts]
}
