# delay, transition and input capacitance
namespace eval gw::char {
    variable time_step 1.0
    variable slow_slew 80.0
    variable refine_rounds 4
    variable refine_pct 2.5
    variable refine_ps 1.0
    variable capacitance_slew 10.0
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

# Tables of an arc: a combinational_rise or _fall arc has one edge only.
proc gw::char::arc_quantities {arc} {
    switch -- [dict get $arc type] {
        combinational_rise { return {cell_rise rise_transition} }
        combinational_fall { return {cell_fall fall_transition} }
    }
    return {cell_rise cell_fall rise_transition fall_transition}
}

proc gw::char::arc_edges {arc} {
    set edges {}
    foreach quantity [arc_quantities $arc] {
        if {[regexp {^cell_(rise|fall)$} $quantity -> edge]} { lappend edges $edge }
    }
    return $edges
}

# Largest time step of a delay deck in ps, from its input slew. The decks
# print at 1 ps, which would also hold every step to 1 ps. At 3 ps the
# transitions of slow input slews moved by up to 0.26 ps and 0.7 % against
# 1 ps, so slews from slow_slew on keep 2 ps.
proc gw::char::largest_step {slew} {
    variable slow_slew
    expr {$slew < $slow_slew ? 3.0 : 2.0}
}

# One deck for one input slew and one state of the arc, with a block for each load.
proc gw::char::delay_deck {context arc state slew loads} {
    variable time_step
    set out [dict get $arc pin]
    set blocks {}
    set names {}
    set first ""
    set index -1
    foreach load $loads {
        incr index
        lassign [schedule $context [dict get $state steps] $slew $load] events end measured
        set points [sources $context [dict get $state init] $events]
        if {$first eq ""} { set first $points }
        set block [list "alter cload = [format %.6g [expr {$load * 1e-15}]]" [alter_lines $points] \
            "tran [ps $time_step] [ps $end] 0 [ps [largest_step $slew]]"]
        foreach edge_measure $measured {
            set edge [lindex $edge_measure 3]
            lassign [edge_measures $context ${index}[string index $edge 0] $edge_measure] lines measure_names
            lappend block $lines
            lappend names {*}$measure_names
        }
        lappend block "destroy all"
        lappend blocks [join $block \n]
    }
    set title "[dict get $context cell] [dict get $arc related_pin] to $out, slew [format %g $slew] ps"
    if {[llength [dict get $arc states]] > 1} {
        append title ", with [join [lmap {pin value} [dict get $state init] {string cat $pin = $value}] { }] at the start"
    }
    set deck [gw::deck::fill [gw::deck::template delay] [dict create \
        head [gw::deck::head $title $context] \
        sources [source_lines $first] output [string tolower $out] \
        load [format %.6g [expr {[lindex $loads 0] * 1e-15}]] blocks [join $blocks \n]]]
    return [list $deck $names]
}

# Runs the decks of one arc at the given slews and loads and stores every
# point in the arc's grid: grid(slew,load) = {cell_rise .. cell_fall .. ...}.
# An arc with several states keeps at each point and edge the slowest state,
# with the transition of that same state.
proc gw::char::run_delay_points {context arc gridVar slews loads {kind delay}} {
    upvar 1 $gridVar grid
    set edges [arc_edges $arc]
    foreach slew $slews {
        set missing {}
        foreach load $loads {
            if {![dict exists $grid [key $slew $load]]} { lappend missing $load }
        }
        if {[llength $missing] == 0} continue
        set runs {}
        foreach state [dict get $arc states] {
            lassign [delay_deck $context $arc $state $slew $missing] deck names
            lappend runs [gw::pool::simulate $deck $names {} "" $kind]
        }
        foreach load $missing index [lsearch -all $missing *] {
            set point [dict create]
            foreach edge $edges {
                set e [string index $edge 0]
                set slowest ""
                foreach values $runs {
                    if {![dict exists $values d$index$e] || ![dict exists $values t$index$e]} {
                        gw::fail CHAR "[dict get $context cell]: deck for slew $slew ps gave no $edge edge"
                    }
                    set delay [expr {[dict get $values d$index$e] * 1e12}]
                    if {$slowest eq "" || $delay > [lindex $slowest 0]} {
                        set slowest [list $delay [dict get $values t$index$e]]
                    }
                }
                lassign $slowest delay transition
                dict set point cell_$edge $delay
                dict set point ${edge}_transition [expr {$transition * 1e12 \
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
    set when [when_of $arc]
    set quantities [arc_quantities $arc]
    set indexes [dict create]
    foreach quantity $quantities {
        dict set indexes $quantity [kit_index $context $pin $related $type $quantity $when]
    }
    set grid [dict create]
    set added [dict create]
    for {set round 0} {$round <= $refine_rounds} {incr round} {
        foreach quantity $quantities {
            lassign [dict get $indexes $quantity] slews loads
            run_delay_points $context $arc grid $slews $loads [expr {$round ? "refinement" : "delay"}]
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
            run_delay_points $context $arc grid $mid_slews $edge_loads refinement
            run_delay_points $context $arc grid $edge_slews $mid_loads refinement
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
