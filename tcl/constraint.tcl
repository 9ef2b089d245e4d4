# setup, hold and capture searches
namespace eval gw::char {
    variable constraint_step 2.0
    variable ratio_limit 1.1
    variable width_limit 0.9
    variable rail_fraction 0.1
    variable stop_ratio 2.2
}

# How each pass test places its data edge and what it reads: a setup offset
# leads the clock edge and a hold offset lags it, so a larger offset is always
# the easier one. A delay test measures from the named edge. The clock-gate
# tests serve setup and hold alike, so their lead follows the timing type.
proc gw::char::test_kind {test {type ""}} {
    switch -- $test {
        flop_setup   { return {lead 1 judge delay from clock hold 0} }
        latch_setup  { return {lead 1 judge delay from data hold 0} }
        flop_capture { return {lead -1 judge delay from clock hold 0} }
        flop_hold    { return {lead -1 judge quiet from "" hold 0} }
        latch_hold   { return {lead -1 judge quiet from "" hold 0} }
        gate_pass - gate_block {
            if {[string match setup_* $type]} { return [list lead 1 judge $test from clock hold 0] }
            if {[string match hold_* $type]} { return [list lead -1 judge $test from clock hold 1] }
            gw::fail CELL "the pass test $test serves setup and hold only, not '$type'"
        }
    }
    gw::fail CELL "unknown constraint pass test '$test'"
}

proc gw::char::is_gate {kind} {
    expr {[dict get $kind judge] in {gate_pass gate_block}}
}

# One run of a setup or hold case at one offset. Given the reference of its
# search, the run stops once its verdict is decided (see decided_stops).
proc gw::char::constraint_deck {context spec case data_slew clock_slew offset step {reference ""}} {
    set test [dict get $case test]
    set kind [test_kind $test [dict get $spec type]]
    set output [dict get $spec output]
    set load [small_load $context $output]
    lassign [dict get $case data] data_pin data_value
    lassign [dict get $case clock] clock_pin clock_value
    set what [case_name $context $spec [expr {$data_value ? "rise" : "fall"}] $case $data_slew $clock_slew]
    set start [probe_start $context $case $output $load $step $what]
    set events [dict get $start events]
    set available [dict get $start available]
    lassign [ramp_parts $context $data_slew] data_half data_tail
    lassign [ramp_parts $context $clock_slew] clock_half clock_tail
    set lead [expr {[dict get $kind lead] * $offset}]
    set clock_time [expr {$available + max($clock_half, $data_half + $lead)}]
    set data_time [expr {$clock_time - $lead}]
    lappend events [list $clock_pin $clock_time $clock_value $clock_slew] \
        [list $data_pin $data_time $data_value $data_slew]
    set end [expr {max($clock_time + $clock_tail, $data_time + $data_tail) + [settle $context $load]}]
    set title "[dict get $context cell] [dict get $spec type] $test, $data_pin [format %g $data_slew] ps to $data_value, $clock_pin [format %g $clock_slew] ps, offset [format %.4f $offset] ps"
    set out [string tolower $output]

    # a clock gate sees one whole CLK pulse
    if {[is_gate $kind]} {
        set times [gate_times $context $data_slew $clock_slew $clock_time $data_time $load]
        lappend events [list $clock_pin [dict get $times fall] [expr {!$clock_value}] $clock_slew]
        set points [sources $context [dict get $start init] $events]
        lassign [gate_measures $context $kind $clock_pin $output $times] lines names optional
        lassign [decided_stops $context [dict get $kind judge] [expr {[dict get $kind judge] eq "gate_pass"}] $out \
            [expr {$clock_time - [lindex [ramp_parts $context $clock_slew] 0]}] $clock_slew \
            [expr {$reference eq "" || ![dict exists $reference delay] ? "" : [dict get $reference delay]}] \
            [dict get $times end]] stops resume
        if {[llength $stops]} { lappend optional vend }
        set deck [single_run $context $title $points $out $load $step [dict get $times end] $lines \
            [dict get $start include] $stops $resume]
        return [list $deck $names $optional $start]
    }

    set points [sources $context [dict get $start init] $events]
    set expect [dict get $case expect]
    set lines [list "meas tran vend find v($out) at=[ps [expr {$end - 1.0}]]" {echo "gwres vend $&vend"} \
        {*}[dict get $start measures]]
    set names [list vend {*}[dict get $start names]]
    set optional {}
    set stops {}
    set resume {}
    if {[dict get $kind judge] eq "delay"} {
        if {[dict get $kind from] eq "clock"} {
            set from $clock_pin; set from_value $clock_value; set from_time [expr {$clock_time - $clock_half}]
            set from_slew $clock_slew
        } else {
            set from $data_pin; set from_value $data_value; set from_time [expr {$data_time - $data_half}]
            set from_slew $data_slew
        }
        lassign [decided_stops $context delay $expect $out $from_time $from_slew $reference $end] stops resume
        lassign [crossing $context $from $from_value] level input_edge
        set out_edge [expr {$expect ? "rise" : "fall"}]
        set out_level [threshold $context output_threshold_pct_$out_edge]
        lappend lines "meas tran dq trig v([string tolower $from]) val=$level td=[ps $from_time] $input_edge=1 targ v($out) val=$out_level td=[ps $from_time] $out_edge=1" \
            {echo "gwres dq $&dq"}
        lappend names dq
        lappend optional dq
    } else {
        set begin [expr {min($clock_time - $clock_half, $data_time - $data_half)}]
        lappend lines "meas tran vmax max v($out) from=[ps $begin] to=[ps $end]" \
            "meas tran vmin min v($out) from=[ps $begin] to=[ps $end]" \
            {echo "gwres vmax $&vmax"} {echo "gwres vmin $&vmin"}
        lappend names vmax vmin
        lassign [decided_stops $context quiet $expect $out 0.0 0.0 "" $end] stops resume
    }
    if {[llength $stops]} { lappend optional vend }
    set deck [single_run $context $title $points $out $load $step $end $lines [dict get $start include] $stops $resume]
    return [list $deck $names $optional $start]
}

# ngspice lines that end a run once its verdict is decided, as {before
# after}: the lines before the tran line and after it. What follows cannot
# turn a fail into a pass. A quiet test (and a closed clock gate) has failed
# once its output crosses half of VDD away from the rail it must keep. A
# delay test (and an open clock gate) has failed when its output has not
# crossed half of VDD stop_ratio times the reference delay after the edge it
# is measured from has ended, so the run pauses there and resumes only when
# the output has crossed. The reference run itself and a delay test without
# a reference get no stop, and so does a run that ends before its limit,
# because resume after a finished run runs it again. expect is the rail the
# output must keep (quiet) or reach (delay).
proc gw::char::decided_stops {context judge expect out from_time from_slew reference end} {
    variable stop_ratio
    set half [expr {[dict get $context vdd] / 2.0}]
    switch -- $judge {
        quiet - gate_block {
            return [list [list "stop when v($out) [expr {$expect ? "<" : ">"}] $half"] {}]
        }
        delay - gate_pass {
            if {$reference eq ""} { return {{} {}} }
            set limit [expr {$from_time + [ramp_length $context $from_slew] + $stop_ratio * $reference * 1e12}]
            if {$limit >= $end} { return {{} {}} }
            set crossed [expr {$expect ? "maximum(v($out)) > $half" : "minimum(v($out)) < $half"}]
            return [list [list "stop when time > [ps $limit]"] \
                [list "if $crossed" "  delete all" "  resume" "end"]]
        }
    }
    gw::fail CHAR "no decided stop for the pass test $judge"
}

# 10 % of VDD in V, the band around a rail. It carries a relative slack of
# 1e-9 so that a level exactly 10 % off counts as on the rail, because 0.1
# times 0.7 V is 0.06999999999999999 in floating point.
proc gw::char::rail_band {context} {
    variable rail_fraction
    return [expr {$rail_fraction * [dict get $context vdd] * (1.0 + 1e-9)}]
}

# A level more than 10 % of VDD from a rail (in V).
proc gw::char::off_rail {context level rail} {
    return [expr {abs($level - $rail) > [rail_band $context]}]
}

proc gw::char::ample {context data_slew clock_slew} {
    return [expr {[ramp_length $context $data_slew] + [ramp_length $context $clock_slew] + 100.0}]
}

proc gw::char::ramp_length {context slew} {
    return [gw::deck::ramp_length $context $slew]
}

# Pass test of one run, as {pass MARGIN} or {fail MARGIN}. A delay test wants
# the output at the expected rail at the end and a delay at most 1.1 times the
# reference, and its margin is the delay left (ps). A quiet test wants the
# output within 10 % of the expected rail over the whole window, and its
# margin is the swing left (V). A delay run that fails on the end value or
# never crosses has no margin (none).
proc gw::char::judge {context judge expect values reference} {
    variable ratio_limit
    variable rail_fraction
    set vdd [dict get $context vdd]
    set rail [expr {$expect ? $vdd : 0.0}]
    if {$judge eq "delay"} {
        if {![dict exists $values vend] || [off_rail $context [dict get $values vend] $rail]} { return {fail none} }
        if {![dict exists $values dq]} { return {fail none} }
        set delay [dict get $values dq]
        set margin [expr {($ratio_limit * $reference - $delay) * 1e12}]
        if {$delay <= $ratio_limit * $reference} {
            return [list pass [expr {max($margin, 0.0)}]]
        }
        return [list fail $margin]
    }
    if {$expect} {
        set low [dict get $values vmin]
        set margin [expr {$rail_fraction * $vdd - ($vdd - $low)}]
        set pass [expr {$low >= $vdd - [rail_band $context]}]
    } else {
        set high [dict get $values vmax]
        set margin [expr {$rail_fraction * $vdd - $high}]
        set pass [expr {$high <= [rail_band $context]}]
    }
    if {$pass} { return [list pass [expr {max($margin, 0.0)}]] }
    return [list fail $margin]
}

# Delay of the run with ample margin. The edge the delay is not measured from
# settles long before the other and plays no part, so it is driven at the
# auxiliary slew. The reference deck is then the same along a row or column
# of the table, and the cache runs it once.
proc gw::char::constraint_reference {context spec case data_slew clock_slew step} {
    variable aux_slew
    set kind [test_kind [dict get $case test] [dict get $spec type]]
    if {[is_gate $kind]} { return [gate_reference $context $spec $case $data_slew $clock_slew $step] }
    if {[dict get $kind judge] ne "delay"} { return "" }
    if {[dict get $kind from] eq "clock"} { set data_slew $aux_slew } else { set clock_slew $aux_slew }
    set offset [ample $context $data_slew $clock_slew]
    set values [run_probe $context [constraint_deck $context $spec $case $data_slew $clock_slew $offset $step] reference]
    set expect [dict get $case expect]
    set vdd [dict get $context vdd]
    if {![dict exists $values dq] || [off_rail $context [dict get $values vend] [expr {$expect ? $vdd : 0.0}]]} {
        gw::fail CHAR "[dict get $context cell] [dict get $spec type] [dict get $case test]: the reference run with ample margin does not write [dict get $spec output] to $expect"
    }
    return [dict get $values dq]
}

proc gw::char::constraint_probe {context spec case data_slew clock_slew step reference offset} {
    set values [run_probe $context [constraint_deck $context $spec $case $data_slew $clock_slew $offset $step $reference]]
    set kind [test_kind [dict get $case test] [dict get $spec type]]
    if {[is_gate $kind]} { return [gate_judge $context $kind [dict get $case expect] $values $reference] }
    return [judge $context [dict get $kind judge] [dict get $case expect] $values $reference]
}

proc gw::char::case_name {context spec edge case data_slew clock_slew} {
    return "[dict get $context cell] [dict get $spec type] $edge [dict get $case test] at [format %g $data_slew] ps and [format %g $clock_slew] ps"
}

# Search of one case at one point. Runs stay within the ample offset of the
# reference run on either side. Returns {value runs}.
proc gw::char::case_search {context spec edge case data_slew clock_slew guess step} {
    set reference [constraint_reference $context $spec $case $data_slew $clock_slew $step]
    set ample [ample $context $data_slew $clock_slew]
    set probe [list gw::char::constraint_probe $context $spec $case $data_slew $clock_slew $step $reference]
    set result [gw::search::threshold $probe $guess -lower [expr {-$ample}] -upper $ample \
        -what [case_name $context $spec $edge $case $data_slew $clock_slew]]
    return [list [dict get $result value] [dict get $result runs]]
}

# Every case of the edge at one point, each from its own guess. The table
# takes the largest result, because the constraint must hold in every case.
# Returns {largest runs values}.
proc gw::char::constraint_point {context spec edge data_slew clock_slew guesses {step ""}} {
    if {$step eq ""} { set step $::gw::char::constraint_step }
    set cases [dict get $spec $edge]
    if {[llength $guesses] != [llength $cases]} {
        gw::fail CHAR "[dict get $context cell] [dict get $spec type] $edge: [llength $guesses] guesses for [llength $cases] cases"
    }
    set values {}
    set runs 0
    foreach case $cases guess $guesses {
        lassign [case_search $context $spec $edge $case $data_slew $clock_slew $guess $step] value count
        lappend values $value
        incr runs $count
    }
    return [list [tcl::mathfunc::max {*}$values] $runs $values]
}

# One constraint table of one case, row after row. Each search starts from
# the results around it: along the first row and down the first column by
# extrapolation, inside the table by adding the step the row above made
# between the same two columns. Returns the rows of results and the rows of
# run counts.
proc gw::char::constraint_table {context spec edge case data_slews clock_slews} {
    set rows {}
    set counts {}
    set above {}
    set column {}
    foreach data_slew $data_slews {
        set ys {}
        set row_counts {}
        foreach clock_slew $clock_slews index [lsearch -all $clock_slews *] {
            if {[llength $above] == 0} {
                set guess [gw::search::extrapolate $ys 10.0]
            } elseif {$index == 0} {
                set guess [gw::search::extrapolate $column 10.0]
            } else {
                set guess [expr {[lindex $ys end] + [lindex $above $index] - [lindex $above $index-1]}]
            }
            lassign [case_search $context $spec $edge $case $data_slew $clock_slew $guess \
                $::gw::char::constraint_step] value count
            lappend ys $value
            lappend row_counts $count
        }
        lappend rows $ys
        lappend counts $row_counts
        lappend column [lindex $ys 0]
        set above $ys
    }
    return [list $rows $counts]
}
