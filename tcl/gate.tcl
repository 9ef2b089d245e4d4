# clock-gate pass tests: one whole CLK pulse a run, GCLK read over the whole window
namespace eval gw::char {}

# Times of one clock-gate setup or hold run in ps, from the 50 % points of CLK
# and of the data. CLK stays high for the ample offset, the data ramp's tail
# and GCLK's settle time, so a hold data edge at the ample offset ends before
# CLK starts to fall. The latch node is watched until CLK's falling ramp
# starts, because at slow clock slews the latch input conducts well before the
# falling 50 % point.
proc gw::char::gate_times {context data_slew clock_slew clock_time data_time load} {
    lassign [ramp_parts $context $data_slew] data_half data_tail
    lassign [ramp_parts $context $clock_slew] clock_half clock_tail
    set settle [settle $context $load]
    set high [expr {[ample $context $data_slew $clock_slew] + $data_tail + $settle}]
    set fall_start [expr {$clock_time + $high}]
    set fall [expr {$fall_start + $clock_half}]
    return [dict create rise $clock_time clock_start [expr {$clock_time - $clock_half}] \
        data_start [expr {$data_time - $data_half}] data_end [expr {$data_time + $data_tail}] \
        begin [expr {min($clock_time - $clock_half, $data_time - $data_half)}] \
        fall_start $fall_start fall $fall end [expr {$fall + $clock_tail + $settle}] \
        node_from $clock_time node_to $fall_start]
}

# meas lines of a clock-gate run, as {lines names optional}
proc gw::char::gate_measures {context kind clock_pin output times} {
    set out [string tolower $output]
    set clk [string tolower $clock_pin]
    set begin [ps [dict get $times begin]]
    set end [dict get $times end]
    set lines [list "meas tran vend find v($out) at=[ps [expr {$end - 1.0}]]" \
        "meas tran gmax max v($out) from=$begin to=[ps $end]"]
    set names {vend gmax}
    set optional {}
    if {[dict get $kind judge] eq "gate_pass"} {
        set from [ps [dict get $times clock_start]]
        set half [threshold $context output_threshold_pct_rise]
        lassign [crossing $context $clock_pin 1] level
        lappend lines \
            "meas tran dq trig v($clk) val=$level td=$from rise=1 targ v($out) val=$half td=$from rise=1" \
            "meas tran width trig v($out) val=$half td=$from rise=1 targ v($out) val=[threshold $context output_threshold_pct_fall] td=$from fall=1"
        lappend names dq width
        lappend optional dq width
    }
    if {[dict get $kind hold]} {
        set node [gw::stress::node_name $context [dict get $context spec latch_node]]
        set window "from=[ps [dict get $times node_from]] to=[ps [dict get $times node_to]]"
        lappend lines "meas tran nmax max v($node) $window" "meas tran nmin min v($node) $window"
        lappend names nmax nmin
    }
    foreach name $names { lappend lines "echo \"gwres $name \$&$name\"" }
    return [list $lines $names $optional]
}

# Excursion of the latch node from the rail it holds (expect) toward the
# other rail, in V.
proc gw::char::node_excursion {context expect values} {
    expr {$expect ? [dict get $context vdd] - [dict get $values nmin] : [dict get $values nmax]}
}

# Verdict of one clock-gate run as {pass MARGIN} or {fail MARGIN}, against
# the run with ample margin (reference). The margin of gate_block is in V, and
# that of gate_pass is the smaller of the delay and width margins, in ps. A
# hold's margin is the latch node's, in V, because the node decides first
# there, so a gate_pass hold that fails on GCLK alone has none.
proc gw::char::gate_judge {context kind expect values reference} {
    variable ratio_limit
    variable width_limit
    variable rail_fraction
    set vdd [dict get $context vdd]
    set band [rail_band $context]
    set hold [dict get $kind hold]
    if {$hold} {
        set moved [expr {[node_excursion $context $expect $values] - max([dict get $reference node], 0.0)}]
        set node_margin [expr {$rail_fraction * $vdd - $moved}]
        set node_pass [expr {$moved <= $band}]
    }
    set gmax [dict get $values gmax]

    # closed gate
    if {[dict get $kind judge] eq "gate_block"} {
        set margin [expr {$rail_fraction * $vdd - $gmax}]
        set pass [expr {$gmax <= $band}]
        if {$hold} {
            set margin [expr {min($margin, $node_margin)}]
            set pass [expr {$pass && $node_pass}]
        }
        if {$pass} { return [list pass [expr {max($margin, 0.0)}]] }
        return [list fail $margin]
    }

    # open gate
    if {$hold && !$node_pass} { return [list fail $node_margin] }
    if {$gmax < $vdd - $band || ![dict exists $values vend] || [off_rail $context [dict get $values vend] 0.0]} {
        return {fail none}
    }
    if {![dict exists $values dq] || ![dict exists $values width]} { return {fail none} }
    set reference_delay [dict get $reference delay]
    set reference_width [dict get $reference width]
    set delay [dict get $values dq]
    set width [dict get $values width]
    set delay_margin [expr {($ratio_limit * $reference_delay - $delay) * 1e12}]
    set width_margin [expr {($width - $width_limit * $reference_width) * 1e12}]
    set pass [expr {$delay <= $ratio_limit * $reference_delay && $width >= $width_limit * $reference_width}]
    if {$hold} {
        if {!$pass} { return {fail none} }
        return [list pass [expr {max($node_margin, 0.0)}]]
    }
    set margin [expr {min($delay_margin, $width_margin)}]
    if {$pass} { return [list pass [expr {max($margin, 0.0)}]] }
    return [list fail $margin]
}

# The run with ample margin at the slews of the point, because the CLK high
# time follows the data slew: GCLK's delay and high time for gate_pass, and
# for a hold the latch node's own excursion, which the rising CLK edge couples
# into it (83 mV toward VDD at a 5 ps clock slew with IQ low). A setup of
# gate_block needs no reference.
proc gw::char::gate_reference {context spec case data_slew clock_slew step} {
    set kind [test_kind [dict get $case test] [dict get $spec type]]
    if {[dict get $kind judge] eq "gate_block" && ![dict get $kind hold]} { return "" }
    set offset [ample $context $data_slew $clock_slew]
    set values [run_probe $context [constraint_deck $context $spec $case $data_slew $clock_slew $offset $step] reference]
    set what "[dict get $context cell] [dict get $spec type] [dict get $case test] at [format %g $data_slew] ps and [format %g $clock_slew] ps"
    set expect [dict get $case expect]
    set reference [dict create]
    if {[dict get $kind hold]} { dict set reference node [node_excursion $context $expect $values] }
    if {[dict get $kind judge] eq "gate_pass"} {
        if {![dict exists $values dq] || ![dict exists $values width]} {
            gw::fail CHAR "$what: the run with ample margin gives no whole GCLK pulse"
        }
        dict set reference delay [dict get $values dq]
        dict set reference width [dict get $values width]
    }
    if {[lindex [gate_judge $context $kind $expect $values $reference] 0] ne "pass"} {
        gw::fail CHAR "$what: the run with ample margin does not pass its own test"
    }
    return $reference
}

# Pulse tests of a clock gate. gate_pulse: GCLK repeats the CLK pulse, so it
# reaches the far rail and returns to where it started (expect), with the
# delay from the measured CLK edge at most 1.1 times that of the wide pulse.
# gate_close: after the trailing CLK edge starts, GCLK stays at the rail it
# ends on (margin in V).
proc gw::char::gate_pulse_judge {context test expect values reference} {
    variable rail_fraction
    set vdd [dict get $context vdd]
    if {$test eq "gate_close"} {
        set excursion [expr {$expect ? $vdd - [dict get $values after_min] : [dict get $values after_max]}]
        set margin [expr {$rail_fraction * $vdd - $excursion}]
        if {$excursion <= [rail_band $context]} { return [list pass [expr {max($margin, 0.0)}]] }
        return [list fail $margin]
    }
    set far [expr {$expect ? 0.0 : $vdd}]
    set reached [expr {$expect ? [dict get $values gmin] : [dict get $values gmax]}]
    if {[off_rail $context $reached $far]} { return {fail none} }
    return [judge $context delay $expect $values $reference]
}
