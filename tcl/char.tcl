# characterisation: delay, transition, constraint, pulse width and capacitance
namespace eval gw::char {
    variable aux_slew 10.0
    variable settle_quiet 40.0
    variable settle_output 120.0
    variable time_step 1.0
    variable constraint_step 2.0
    variable refine_rounds 4
    variable refine_pct 2.5
    variable refine_ps 1.0
    variable ratio_limit 1.1
    variable rail_fraction 0.1
    variable capacitance_slew 10.0
    variable full_swing 0.9
    variable confirm_ratio 1.05
    variable confirm_span 1.5
}

# 1 when a cell template has a constraint or pulse table.
proc gw::char::has_cases {spec} {
    expr {[llength [dict get $spec constraints]] + [llength [dict get $spec pulses]] > 0}
}

# With shifts (PMOS name to volts) every deck of the context runs on the aged
# netlist instead of the prepared kit netlist.
proc gw::char::context {cell corner {shifts {}}} {
    set spec [gw::cell::load $cell]
    set library [gw::kit::library_file $corner [dict get $spec family]]
    set header [gw::kit::read_header $library]
    set prepared [gw::netlist::prepare $cell]
    set file [gw::deck::store netlists [dict get $prepared text]]
    set vdd [dict get $header nom_voltage]
    set temp [dict get $header nom_temperature]
    set tables [gw::kit::cell_indexes $library $cell]
    set lef [file join [gw::env_path FLOW_HOME] platforms asap7 lef asap7sc7p5t_28_R_1x_220121a.lef]
    check_template $spec [gw::kit::cell_pins $library $cell] $prepared
    set context [dict create cell $cell corner [gw::corner_name $corner] spec $spec \
        library $library header $header prepared $prepared netlist_file $file \
        vdd $vdd temp $temp tables $tables area [gw::kit::lef_area $lef $cell] shifts {}]
    if {[dict size $shifts]} { set context [aged_context $context $shifts] }
    return $context
}

# The same cell on its aged netlist, with shifts mapping every PMOS to volts.
proc gw::char::aged_context {context shifts} {
    set text [gw::netlist::aged [dict get $context prepared] $shifts]
    dict set context netlist_file [gw::deck::store netlists $text]
    dict set context shifts $shifts
    return $context
}

# The template must name the same pins as the kit's Liberty and netlist.
proc gw::char::check_template {spec kit_pins prepared} {
    set ours [lsort [dict keys [dict get $spec pins]]]
    set theirs [lsort [dict keys $kit_pins]]
    if {$ours ne $theirs} {
        gw::fail CELL "[dict get $spec name]: template pins $ours, kit Liberty pins $theirs"
    }
    set ports [lsort [lsearch -all -inline -not -regexp [dict get $prepared ports] {^(VDD|VSS)$}]]
    if {$ours ne $ports} {
        gw::fail CELL "[dict get $spec name]: template pins $ours, netlist ports $ports"
    }
}

proc gw::char::threshold {context name} {
    return [format %.6g [expr {[dict get $context header $name] / 100.0 * [dict get $context vdd]}]]
}

# Kit index of one table of the cell, found by pin, related pin, type and when.
proc gw::char::kit_index {context pin related type table {when ""}} {
    foreach entry [dict get $context tables] {
        if {[dict get $entry pin] eq $pin && [dict get $entry related_pin] eq $related
            && [dict get $entry timing_type] eq $type && [dict get $entry table] eq $table
            && [string map {"\"" ""} [dict get $entry when]] eq $when} {
            return [list [dict get $entry index_1] [dict get $entry index_2]]
        }
    }
    gw::fail KIT "[dict get $context cell]: the kit has no $table table for $pin from $related ($type[expr {$when ne "" ? ", when $when" : ""}])"
}

proc gw::char::settle {context load} {
    variable settle_output
    return [expr {$settle_output + [dict get $context spec settle] * $load}]
}

# Places a sequence of single-pin steps in time. A step is {PIN VALUE ?OUT ?EDGE??}.
# A step with an output edge is measured and driven at the slew under test, the
# others at the auxiliary slew. A step that names an output waits for it to
# settle under the load. Returns {events end measured}.
proc gw::char::schedule {context steps slew load {start 20.0}} {
    variable aux_slew
    set time $start
    set events {}
    set measured {}
    foreach step $steps {
        lassign $step pin value out edge
        set step_slew [expr {$edge ne "" ? $slew : $aux_slew}]
        set shape [gw::deck::ramp $context $step_slew rise]
        set half [gw::deck::half_time $shape]
        set length [lindex $shape end 0]
        set t50 [expr {$time + $half}]
        lappend events [list $pin $t50 $value $step_slew]
        if {$edge ne ""} {
            lappend measured [list $pin $value $out $edge $time]
        }
        set wait [expr {$out ne "" ? [settle $context $load] : $::gw::char::settle_quiet}]
        set time [expr {$time + $length + $wait}]
    }
    return [list $events $time $measured]
}

# Source point lists, one per input pin, from the initial values and events.
proc gw::char::sources {context init events} {
    set result [dict create]
    dict for {pin initial} $init {
        set mine {}
        foreach event $events {
            lassign $event name t50 value slew
            if {$name eq $pin} { lappend mine [list $t50 $value $slew] }
        }
        dict set result $pin [gw::char::wave $context $initial $mine]
    }
    return $result
}

# Input waveform as a superposition of the kit's driver ramps, so that the two
# edges of a narrow pulse may overlap as they do at a slow slew.
proc gw::char::wave {context initial events} {
    set vdd [dict get $context vdd]
    set level $initial
    set ramps {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event t50 value slew
        if {$value == $level} continue
        set edge [expr {$value ? "rise" : "fall"}]
        set shape [gw::deck::ramp $context $slew $edge]
        set begin [expr {$t50 - [gw::deck::half_time $shape]}]
        lappend ramps [list $begin [expr {$value ? 1 : -1}] $shape]
        set level $value
    }
    set times [list 0.0]
    foreach ramp $ramps {
        lassign $ramp begin sign shape
        foreach point $shape { lappend times [expr {$begin + [lindex $point 0]}] }
    }
    set points {}
    set previous -1.0
    foreach time [lsort -real -unique $times] {
        if {$time - $previous < 1e-4} continue
        set fraction [expr {$initial ? 1.0 : 0.0}]
        foreach ramp $ramps {
            lassign $ramp begin sign shape
            set fraction [expr {$fraction + $sign * [shape_at $shape [expr {$time - $begin}]]}]
        }
        lappend points [format %.7g [expr {$time * 1e-12}]] [format %.6g [expr {$fraction * $vdd}]]
        set previous $time
    }
    return $points
}

proc gw::char::shape_at {shape time} {
    if {$time <= 0} { return 0.0 }
    set last [lindex $shape end]
    if {$time >= [lindex $last 0]} { return [lindex $last 1] }
    set previous [lindex $shape 0]
    foreach point [lrange $shape 1 end] {
        if {$time <= [lindex $point 0]} {
            lassign $previous t0 f0
            lassign $point t1 f1
            return [expr {$f0 + ($f1 - $f0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
}

proc gw::char::source_lines {points} {
    set lines {}
    dict for {pin values} $points {
        set name [string tolower $pin]
        lappend lines "v$name $name 0 pwl($values)"
    }
    return [join $lines \n]
}

proc gw::char::alter_lines {points} {
    set lines {}
    dict for {pin values} $points {
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ $values \]"
    }
    return [join $lines \n]
}

proc gw::char::ps {value} { return [format %.6gp $value] }

proc gw::char::crossing {context pin value} {
    set edge [expr {$value ? "rise" : "fall"}]
    return [list [threshold $context input_threshold_pct_$edge] $edge]
}

# meas lines for the delay and transition of one measured edge
proc gw::char::edge_measures {context name measured} {
    lassign $measured pin value out edge begin
    lassign [crossing $context $pin $value] input_level input_edge
    set output_level [threshold $context output_threshold_pct_$edge]
    set lower [threshold $context slew_lower_threshold_pct_$edge]
    set upper [threshold $context slew_upper_threshold_pct_$edge]
    set td [ps $begin]
    set in [string tolower $pin]
    set o [string tolower $out]
    set lines {}
    lappend lines "meas tran d$name trig v($in) val=$input_level td=$td $input_edge=1 targ v($o) val=$output_level td=$td $edge=1"
    if {$edge eq "rise"} {
        lappend lines "meas tran t$name trig v($o) val=$lower td=$td rise=1 targ v($o) val=$upper td=$td rise=1"
    } else {
        lappend lines "meas tran t$name trig v($o) val=$upper td=$td fall=1 targ v($o) val=$lower td=$td fall=1"
    }
    lappend lines "echo \"gwres d$name \$&d$name\"" "echo \"gwres t$name \$&t$name\""
    return [list [join $lines \n] [list d$name t$name]]
}

# One deck for one input slew, with a block for each load.
proc gw::char::delay_deck {context arc slew loads} {
    variable time_step
    set out [dict get $arc pin]
    set blocks {}
    set names {}
    set first ""
    set index -1
    foreach load $loads {
        incr index
        lassign [schedule $context [dict get $arc steps] $slew $load] events end measured
        set points [sources $context [dict get $arc init] $events]
        if {$first eq ""} { set first $points }
        set block [list "alter cload = [format %.6g [expr {$load * 1e-15}]]" [alter_lines $points] \
            "tran [ps $time_step] [ps $end]"]
        foreach edge_measure $measured {
            set edge [lindex $edge_measure 3]
            lassign [edge_measures $context ${index}[string index $edge 0] $edge_measure] lines measure_names
            lappend block $lines
            lappend names {*}$measure_names
        }
        lappend block "destroy all"
        lappend blocks [join $block \n]
    }
    set deck [gw::deck::fill [gw::deck::template delay] [dict create \
        head [gw::deck::head "[dict get $context cell] [dict get $arc related_pin] to $out, slew [format %g $slew] ps" $context] \
        sources [source_lines $first] output [string tolower $out] \
        load [format %.6g [expr {[lindex $loads 0] * 1e-15}]] blocks [join $blocks \n]]]
    return [list $deck $names]
}

# Runs the decks of one arc at the given slews and loads and stores every
# point in the arc's grid: grid(slew,load) = {cell_rise .. cell_fall .. ...}.
proc gw::char::run_delay_points {context arc gridVar slews loads} {
    upvar 1 $gridVar grid
    foreach slew $slews {
        set missing {}
        foreach load $loads {
            if {![dict exists $grid [key $slew $load]]} { lappend missing $load }
        }
        if {[llength $missing] == 0} continue
        lassign [delay_deck $context $arc $slew $missing] deck names
        set values [gw::pool::simulate $deck $names]
        foreach load $missing index [lsearch -all $missing *] {
            set point [dict create]
            foreach edge {rise fall} {
                set e [string index $edge 0]
                if {![dict exists $values d$index$e]} {
                    gw::fail CHAR "[dict get $context cell]: deck for slew $slew ps gave no $edge edge"
                }
                dict set point cell_$edge [expr {[dict get $values d$index$e] * 1e12}]
                dict set point ${edge}_transition [expr {[dict get $values t$index$e] * 1e12 \
                    / [dict get $context header slew_derate_from_library]}]
            }
            dict set grid [key $slew $load] $point
        }
    }
}

proc gw::char::key {slew load} {
    return [format %.6g,%.6g $slew $load]
}

proc gw::char::table_from_grid {grid quantity slews loads} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads { lappend row [dict get $grid [key $slew $load] $quantity] }
        lappend rows $row
    }
    return [dict create index_1 $slews index_2 $loads values $rows]
}

# Direct runs that bilinear interpolation of the table misses by more than
# half the arc bound. Returns the slew (axis 0) or load (axis 1) of each.
proc gw::char::misses {grid quantity table slews loads axis} {
    variable refine_pct
    variable refine_ps
    set result {}
    foreach slew $slews {
        foreach load $loads {
            set direct [dict get $grid [key $slew $load] $quantity]
            set predicted [gw::table::lookup $table $slew $load]
            if {[gw::table::exceeds $predicted $direct $refine_pct $refine_ps]} {
                lappend result [lindex [list $slew $load] $axis]
            }
        }
    }
    return $result
}

# Delay arc: fill the kit's grid, then add midpoints where bilinear
# interpolation misses a direct run by more than half the arc bound.
proc gw::char::delay_arc {context arc} {
    variable refine_rounds
    set pin [dict get $arc pin]
    set related [dict get $arc related_pin]
    set type [dict get $arc type]
    set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
    set quantities {cell_rise cell_fall rise_transition fall_transition}
    set indexes [dict create]
    foreach quantity $quantities {
        dict set indexes $quantity [kit_index $context $pin $related $type $quantity $when]
    }
    set grid [dict create]
    set added [dict create]
    for {set round 0} {$round <= $refine_rounds} {incr round} {
        foreach quantity $quantities {
            lassign [dict get $indexes $quantity] slews loads
            run_delay_points $context $arc grid $slews $loads
        }
        if {$round == $refine_rounds} break

        set changed 0
        foreach quantity $quantities {
            lassign [dict get $indexes $quantity] slews loads
            set table [table_from_grid $grid $quantity $slews $loads]
            set edge_loads [list [lindex $loads 0] [lindex $loads end]]
            set edge_slews [list [lindex $slews 0] [lindex $slews end]]
            set mid_slews [gw::table::midpoints $slews]
            set mid_loads [gw::table::midpoints $loads]
            run_delay_points $context $arc grid $mid_slews $edge_loads
            run_delay_points $context $arc grid $edge_slews $mid_loads
            set new_slews $slews
            foreach slew [misses $grid $quantity $table $mid_slews $edge_loads 0] {
                set new_slews [gw::table::insert $new_slews $slew]
            }
            set new_loads $loads
            foreach load [misses $grid $quantity $table $edge_slews $mid_loads 1] {
                set new_loads [gw::table::insert $new_loads $load]
            }
            if {$new_slews ne $slews || $new_loads ne $loads} {
                set changed 1
                dict lappend added $quantity [list $round [llength $new_slews] [llength $new_loads]]
                dict set indexes $quantity [list $new_slews $new_loads]
            }
        }
        if {!$changed} break
    }
    if {$changed} {
        gw::fail CHAR "[dict get $context cell] $related to $pin: grid still misses half the bound after $refine_rounds rounds of added points"
    }
    set tables [dict create]
    foreach quantity $quantities {
        lassign [dict get $indexes $quantity] slews loads
        dict set tables $quantity [table_from_grid $grid $quantity $slews $loads]
    }
    return [dict create arc $arc tables $tables added $added points [dict size $grid]]
}

# Deck with one transient, from templates/constraint.sp.
proc gw::char::single_run {context title points output load step end lines} {
    return [gw::deck::fill [gw::deck::template constraint] [dict create \
        head [gw::deck::head $title $context] sources [source_lines $points] \
        output $output load [format %.6g [expr {$load * 1e-15}]] \
        step [ps $step] stop [ps $end] measures [join $lines \n]]]
}

# Smallest load of the output's delay tables, used for constraint and capacitance runs.
proc gw::char::small_load {context output} {
    foreach entry [dict get $context tables] {
        if {[dict get $entry pin] eq $output && [dict get $entry table] eq "cell_rise"} {
            return [lindex [dict get $entry index_2] 0]
        }
    }
    gw::fail KIT "[dict get $context cell]: the kit has no delay table for $output"
}

proc gw::char::level_after {init steps pin} {
    set level [dict get $init $pin]
    foreach step $steps {
        if {[lindex $step 0] eq $pin} { set level [lindex $step 1] }
    }
    return $level
}

# Prefix steps are placed as in a delay deck: a step that names the output
# waits for it to settle under the load.
proc gw::char::prefix {context case load} {
    lassign [schedule $context [dict get $case prefix] 0 $load] events end
    return [list $events $end]
}

proc gw::char::ramp_parts {context slew} {
    set shape [gw::deck::ramp $context $slew rise]
    set half [gw::deck::half_time $shape]
    return [list $half [expr {[lindex $shape end 0] - $half}]]
}

# How each pass test places its data edge and what it reads: a setup offset
# leads the clock edge and a hold offset lags it, so a larger offset is always
# the easier one. A delay test measures from the named edge.
proc gw::char::test_kind {test} {
    switch -- $test {
        flop_setup   { return {lead 1 judge delay from clock} }
        latch_setup  { return {lead 1 judge delay from data} }
        flop_capture { return {lead -1 judge delay from clock} }
        flop_hold    { return {lead -1 judge quiet from ""} }
        latch_hold   { return {lead -1 judge quiet from ""} }
    }
    gw::fail CELL "unknown constraint pass test '$test'"
}

# One run of a setup or hold case at one offset.
proc gw::char::constraint_deck {context spec case data_slew clock_slew offset step} {
    set test [dict get $case test]
    set kind [test_kind $test]
    set output [dict get $spec output]
    set load [small_load $context $output]
    lassign [prefix $context $case $load] events available
    lassign [dict get $case data] data_pin data_value
    lassign [dict get $case clock] clock_pin clock_value
    lassign [ramp_parts $context $data_slew] data_half data_tail
    lassign [ramp_parts $context $clock_slew] clock_half clock_tail
    set lead [expr {[dict get $kind lead] * $offset}]
    set clock_time [expr {$available + max($clock_half, $data_half + $lead)}]
    set data_time [expr {$clock_time - $lead}]
    lappend events [list $clock_pin $clock_time $clock_value $clock_slew] \
        [list $data_pin $data_time $data_value $data_slew]
    set end [expr {max($clock_time + $clock_tail, $data_time + $data_tail) + [settle $context $load]}]
    set points [sources $context [dict get $case init] $events]

    set out [string tolower $output]
    set expect [dict get $case expect]
    set lines [list "meas tran vend find v($out) at=[ps [expr {$end - 1.0}]]" {echo "gwres vend $&vend"}]
    set names {vend}
    set optional {}
    if {[dict get $kind judge] eq "delay"} {
        if {[dict get $kind from] eq "clock"} {
            set from $clock_pin; set from_value $clock_value; set from_time [expr {$clock_time - $clock_half}]
        } else {
            set from $data_pin; set from_value $data_value; set from_time [expr {$data_time - $data_half}]
        }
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
    }
    set title "[dict get $context cell] [dict get $spec type] $test, $data_pin [format %g $data_slew] ps to $data_value, $clock_pin [format %g $clock_slew] ps, offset [format %.4f $offset] ps"
    set deck [single_run $context $title $points $out $load $step $end $lines]
    return [list $deck $names $optional]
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
        if {abs([dict get $values vend] - $rail) > $rail_fraction * $vdd} { return {fail none} }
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
        set pass [expr {$low >= (1.0 - $rail_fraction) * $vdd}]
    } else {
        set high [dict get $values vmax]
        set margin [expr {$rail_fraction * $vdd - $high}]
        set pass [expr {$high <= $rail_fraction * $vdd}]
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
    set kind [test_kind [dict get $case test]]
    if {[dict get $kind judge] ne "delay"} { return "" }
    if {[dict get $kind from] eq "clock"} { set data_slew $aux_slew } else { set clock_slew $aux_slew }
    set offset [ample $context $data_slew $clock_slew]
    lassign [constraint_deck $context $spec $case $data_slew $clock_slew $offset $step] deck names optional
    set values [gw::pool::simulate $deck $names $optional]
    set expect [dict get $case expect]
    set vdd [dict get $context vdd]
    if {![dict exists $values dq]
        || abs([dict get $values vend] - ($expect ? $vdd : 0.0)) > $::gw::char::rail_fraction * $vdd} {
        gw::fail CHAR "[dict get $context cell] [dict get $spec type] [dict get $case test]: the reference run with ample margin does not write [dict get $spec output] to $expect"
    }
    return [dict get $values dq]
}

proc gw::char::constraint_probe {context spec case data_slew clock_slew step reference offset} {
    lassign [constraint_deck $context $spec $case $data_slew $clock_slew $offset $step] deck names optional
    set values [gw::pool::simulate $deck $names $optional]
    set judge [dict get [test_kind [dict get $case test]] judge]
    return [judge $context $judge [dict get $case expect] $values $reference]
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

proc gw::char::store {arrayName key command} {
    set value [uplevel #0 $command]
    set ::gw::char::${arrayName}($key) $value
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
    lassign [prefix $context $case $load] events available
    lassign [ramp_parts $context $slew] half tail
    set first [expr {$available + $half}]
    set second [expr {$first + $width}]
    lappend events [list $pin $first $leading $slew] [list $pin $second [expr {!$leading}] $slew]
    set end [expr {$second + $tail + [settle $context $load]}]
    set points [sources $context [dict get $case init] $events]

    if {[dict get $case from] eq "leading"} {
        set from_time [expr {$first - $half}]; set from_value $leading
    } else {
        set from_time [expr {$second - $half}]; set from_value [expr {!$leading}]
    }
    lassign [crossing $context $pin $from_value] level_in input_edge
    set expect [dict get $case expect]
    set out_edge [expr {$expect ? "rise" : "fall"}]
    set out [string tolower $output]
    set lines [list "meas tran vend find v($out) at=[ps [expr {$end - 1.0}]]" {echo "gwres vend $&vend"} \
        "meas tran dq trig v([string tolower $pin]) val=$level_in td=[ps $from_time] $input_edge=1 targ v($out) val=[threshold $context output_threshold_pct_$out_edge] td=[ps $from_time] $out_edge=1" \
        {echo "gwres dq $&dq"}]
    set title "[dict get $context cell] min_pulse_width $edge when [dict get $spec when], $pin [format %g $slew] ps, width [format %.4f $width] ps"
    set deck [single_run $context $title $points $out $load $step $end $lines]
    return [list $deck {vend dq} {dq}]
}

proc gw::char::pulse_reference {context spec edge slew step} {
    set width [wide_pulse $context $slew]
    lassign [pulse_deck $context $spec $edge $slew $width $step] deck names optional
    set values [gw::pool::simulate $deck $names $optional]
    set vdd [dict get $context vdd]
    set expect [dict get $spec $edge expect]
    if {![dict exists $values dq] || abs([dict get $values vend] - ($expect ? $vdd : 0.0)) > $::gw::char::rail_fraction * $vdd} {
        gw::fail CHAR "[dict get $context cell] min_pulse_width $edge when [dict get $spec when]: a wide pulse does not write the cell"
    }
    return [dict get $values dq]
}

# A pulse passes when it writes the expected value with a delay at most 1.1
# times that of a wide pulse. A width of zero or less is no pulse and fails.
proc gw::char::pulse_probe {context spec edge slew step reference width} {
    if {$width <= 0} { return {fail none} }
    lassign [pulse_deck $context $spec $edge $slew $width $step] deck names optional
    set values [gw::pool::simulate $deck $names $optional]
    return [judge $context delay [dict get $spec $edge expect] $values $reference]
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

# Input capacitance: the charge drawn through the input source over a full
# swing, divided by the swing, for each stated state of the other inputs.
proc gw::char::capacitance_deck {context pin state} {
    variable capacitance_slew
    set init [dict merge $state [dict create $pin 0]]
    set outputs {}
    dict for {name spec} [dict get $context spec pins] {
        if {[dict get $spec direction] eq "output"} { lappend outputs $name }
    }
    set output [lindex $outputs 0]
    set load [small_load $context $output]
    set steps [list [list $pin 1 $output] [list $pin 0 $output]]
    lassign [schedule $context $steps $capacitance_slew $load] events end
    set points [sources $context $init $events]
    set source v[string tolower $pin]
    set lines {}
    foreach event $events name {qr qf} {
        lassign $event event_pin t50 value slew
        lassign [ramp_parts $context $slew] half tail
        set from [expr {$t50 - $half}]
        set to [expr {$t50 + $tail + [settle $context $load]}]
        lappend lines "meas tran $name integ i($source) from=[ps $from] to=[ps $to]" "echo \"gwres $name \$&$name\""
    }
    set title "[dict get $context cell] capacitance of $pin with [join $state { }]"
    set deck [single_run $context $title $points [string tolower $output] $load $::gw::char::time_step $end $lines]
    return [list $deck {qr qf}]
}

# Returns {rise fall} in fF, the largest over the states.
proc gw::char::capacitance {context pin} {
    set vdd [dict get $context vdd]
    set rise {}
    set fall {}
    foreach state [dict get $context spec capacitance $pin] {
        lassign [capacitance_deck $context $pin $state] deck names
        set values [gw::pool::simulate $deck $names]
        # current flows into the source while the pin is charged
        lappend rise [expr {-[dict get $values qr] / $vdd * 1e15}]
        lappend fall [expr {[dict get $values qf] / $vdd * 1e15}]
    }
    foreach value [concat $rise $fall] {
        if {$value <= 0} {
            gw::fail CHAR "[dict get $context cell]: capacitance of $pin came out as $value fF"
        }
    }
    return [list [tcl::mathfunc::max {*}$rise] [tcl::mathfunc::max {*}$fall]]
}

# Every independent chain of runs of one cell, as dicts with the kind, the
# key its result is stored under, a label, and what the chain needs.
proc gw::char::parts {context} {
    set cell [dict get $context cell]
    set parts {}
    set number -1
    foreach arc [dict get $context spec delays] {
        incr number
        lappend parts [dict create kind delay key $cell,delay,$number arc $arc \
            label "[dict get $arc related_pin] to [dict get $arc pin]"]
    }
    set number -1
    foreach spec [dict get $context spec constraints] {
        incr number
        foreach edge {rise fall} {
            if {![dict exists $spec $edge]} continue
            lassign [kit_index $context [dict get $spec pin] [dict get $spec related_pin] \
                [dict get $spec type] ${edge}_constraint] data_slews clock_slews
            set index -1
            foreach case [dict get $spec $edge] {
                incr index
                lappend parts [dict create kind constraint key $cell,constraint,$number,$edge,$index \
                    label "[dict get $spec type] $edge [dict get $case test]" spec $spec edge $edge \
                    case $case data_slews $data_slews clock_slews $clock_slews]
            }
        }
    }
    set number -1
    foreach spec [dict get $context spec pulses] {
        incr number
        foreach edge {rise fall} {
            if {![dict exists $spec $edge]} continue
            set pin [dict get $spec pin]
            lassign [kit_index $context $pin $pin min_pulse_width ${edge}_constraint [dict get $spec when]] slews
            lappend parts [dict create kind pulse key $cell,pulse,$number,$edge spec $spec edge $edge \
                slews $slews label "min_pulse_width $edge when [dict get $spec when]"]
        }
    }
    foreach pin [dict keys [dict get $context spec capacitance]] {
        lappend parts [dict create kind capacitance key $cell,capacitance,$pin pin $pin label "capacitance of $pin"]
    }
    return $parts
}

# Spawns every chain of runs of one cell. Results land in
# ::gw::char::results, keyed by cell and part.
proc gw::char::spawn_cell {context} {
    foreach part [parts $context] {
        dict with part {
            switch -- $kind {
                delay { set script [list gw::char::delay_arc $context $arc] }
                constraint {
                    set script [list gw::char::constraint_table $context $spec $edge $case $data_slews $clock_slews]
                }
                pulse { set script [list gw::char::pulse_table $context $spec $edge $slews] }
                capacitance { set script [list gw::char::capacitance $context $pin] }
            }
        }
        gw::pool::spawn "[dict get $context cell] [dict get $part label]" \
            [list gw::char::store results [dict get $part key] $script]
    }
}

# Element-wise maximum of two tables of equal shape.
proc gw::char::larger {first second} {
    lmap row_a $first row_b $second {
        lmap a $row_a b $row_b { expr {max($a, $b)} }
    }
}

proc gw::char::result {key} {
    variable results
    if {![info exists results($key)]} { gw::fail CHAR "no result for $key" }
    return $results($key)
}

# Sums the run counts of the first row and of the later rows of one table.
proc gw::char::row_counts {counts} {
    set first [lindex $counts 0]
    set later [concat {*}[lrange $counts 1 end]]
    return [list [llength $first] [tcl::mathop::+ 0 {*}$first] [llength $later] [tcl::mathop::+ 0 {*}$later]]
}

# Collects the finished parts of one cell into the form the Liberty writer
# takes. The result also holds every case table on its own (cases), because
# the aged search and the check start each case from its own value, and the
# run counts of each table (stats).
proc gw::char::assemble {context} {
    set cell [dict get $context cell]
    set timings {}
    set cases {}
    set stats [dict create delay {} constraint {} pulse {}]
    set number -1
    foreach arc [dict get $context spec delays] {
        incr number
        set done [result $cell,delay,$number]
        lappend timings [dict create pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
            timing_type [dict get $arc type] timing_sense [dict get $arc sense] \
            when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}] \
            tables [dict get $done tables]]
        dict lappend stats delay [list "[dict get $arc related_pin] to [dict get $arc pin]" \
            [dict get $done points] [dict get $done added]]
    }
    set number -1
    foreach spec [dict get $context spec constraints] {
        incr number
        set tables [dict create]
        foreach edge {rise fall} {
            if {![dict exists $spec $edge]} continue
            lassign [kit_index $context [dict get $spec pin] [dict get $spec related_pin] \
                [dict get $spec type] ${edge}_constraint] data_slews clock_slews
            set rows {}
            set sums {0 0 0 0}
            set references 0
            foreach case [dict get $spec $edge] index [lsearch -all [dict get $spec $edge] *] {
                lassign [result $cell,constraint,$number,$edge,$index] case_rows case_counts
                set rows [expr {$index == 0 ? $case_rows : [larger $rows $case_rows]}]
                set sums [lmap total $sums count [row_counts $case_counts] { expr {$total + $count} }]
                set kind [test_kind [dict get $case test]]
                if {[dict get $kind judge] eq "delay"} {
                    incr references [llength [expr {[dict get $kind from] eq "clock" ? $clock_slews : $data_slews}]]
                }
                lappend cases [dict create timing_type [dict get $spec type] when "" edge $edge \
                    test [dict get $case test] index_1 $data_slews index_2 $clock_slews values $case_rows]
            }
            dict set tables ${edge}_constraint [dict create index_1 $data_slews index_2 $clock_slews values $rows]
            dict lappend stats constraint [list "[dict get $spec type] $edge" {*}$sums $references]
        }
        lappend timings [dict create pin [dict get $spec pin] related_pin [dict get $spec related_pin] \
            timing_type [dict get $spec type] timing_sense "" when "" tables $tables]
    }
    set number -1
    foreach spec [dict get $context spec pulses] {
        incr number
        set tables [dict create]
        set pin [dict get $spec pin]
        foreach edge {rise fall} {
            if {![dict exists $spec $edge]} continue
            lassign [kit_index $context $pin $pin min_pulse_width ${edge}_constraint [dict get $spec when]] slews
            lassign [result $cell,pulse,$number,$edge] values counts
            dict set tables ${edge}_constraint [dict create index_1 $slews values $values]
            lappend cases [dict create timing_type min_pulse_width when [dict get $spec when] edge $edge \
                test pulse index_1 $slews values $values]
            dict lappend stats pulse [list "min_pulse_width when [dict get $spec when] $edge" [llength $counts] \
                [tcl::mathop::+ 0 {*}$counts] [llength $counts]]
        }
        lappend timings [dict create pin $pin related_pin $pin timing_type min_pulse_width \
            timing_sense "" when [dict get $spec when] tables $tables]
    }
    set pins [dict create]
    dict for {pin spec} [dict get $context spec pins] {
        if {[dict get $spec direction] eq "input"} {
            lassign [result $cell,capacitance,$pin] rise fall
            dict set spec rise_capacitance $rise
            dict set spec fall_capacitance $fall
            dict set spec capacitance [expr {max($rise, $fall)}]
        }
        dict set pins $pin $spec
    }
    return [dict create cell $cell corner [dict get $context corner] area [dict get $context area] \
        pins $pins group [dict get $context spec group] timings $timings cases $cases stats $stats]
}

# The case tables are written beside the library, one dict a line.
proc gw::char::write_cases {path result command} {
    set lines [list "# Constraint and pulse results of every case of [dict get $result cell] at [dict get $result corner]" \
        "# Generated by $command"]
    foreach case [dict get $result cases] { lappend lines [list {*}$case] }
    gw::write_text $path "[join $lines \n]\n"
}

# A cell with no constraint or pulse table has an empty case file, which is
# read only when required is 0.
proc gw::char::read_cases {path {required 1}} {
    if {![file exists $path]} {
        gw::fail FILE "no case file $path (char writes it beside the library)"
    }
    set cases {}
    set number 0
    foreach line [split [gw::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {dict size $line}]} { gw::fail FORMAT "$path line $number: not a case entry" }
        foreach key {timing_type when edge test index_1 values} {
            if {![dict exists $line $key]} { gw::fail FORMAT "$path line $number: no $key" }
        }
        set values [concat {*}[dict get $line values]]
        set indexes [dict get $line index_1]
        if {[dict exists $line index_2]} { lappend indexes {*}[dict get $line index_2] }
        foreach value [concat $values $indexes] {
            if {![gw::is_number $value]} { gw::fail FORMAT "$path line $number: \"$value\" is not a number" }
        }
        lappend cases $line
    }
    if {[llength $cases] == 0 && $required} { gw::fail FORMAT "$path holds no case" }
    return $cases
}

# The one case table of a case file with this type, condition, edge and test.
proc gw::char::find_case {cases timing_type when edge test} {
    set found {}
    foreach case $cases {
        if {[dict get $case timing_type] eq $timing_type && [dict get $case when] eq $when
            && [dict get $case edge] eq $edge && [dict get $case test] eq $test} {
            lappend found $case
        }
    }
    if {[llength $found] != 1} {
        set name "$timing_type[expr {$when ne "" ? " when $when" : ""}] $edge $test"
        gw::fail CHECK "[llength $found] case tables for $name, expected one"
    }
    return [lindex $found 0]
}

# Value of one case table at a point, interpolated as the Liberty table is.
proc gw::char::case_value {cases timing_type when edge test x {y ""}} {
    set table [dict filter [find_case $cases $timing_type $when $edge $test] key index_1 index_2 values]
    if {$y eq ""} { return [gw::table::lookup $table $x] }
    return [gw::table::lookup $table $x $y]
}
