# characterisation: delay, transition, constraint, pulse width and capacitance
namespace eval gw::char {
    variable aux_slew 10.0
    variable settle_quiet 40.0
    variable settle_output 120.0
    variable time_step 1.0
    variable refine_rounds 4
    variable refine_pct 2.5
    variable refine_ps 1.0
    variable ratio_limit 1.1
    variable rail_fraction 0.1
    variable capacitance_slew 10.0
}

proc gw::char::context {cell corner} {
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
    return [dict create cell $cell corner [gw::corner_name $corner] spec $spec \
        library $library header $header prepared $prepared netlist_file $file \
        vdd $vdd temp $temp tables $tables area [gw::kit::lef_area $lef $cell]]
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

# Delay arc: fill the kit's grid, then add midpoints where bilinear
# interpolation misses a direct run by more than half the arc bound.
proc gw::char::delay_arc {context arc} {
    variable refine_rounds
    variable refine_pct
    variable refine_ps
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
    set runs 0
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
            set new_loads $loads
            foreach slew $mid_slews {
                foreach load $edge_loads {
                    set direct [dict get $grid [key $slew $load] $quantity]
                    set predicted [gw::table::lookup $table $slew $load]
                    if {[gw::table::exceeds $predicted $direct $refine_pct $refine_ps]} {
                        set new_slews [gw::table::insert $new_slews $slew]
                    }
                }
            }
            foreach load $mid_loads {
                foreach slew $edge_slews {
                    set direct [dict get $grid [key $slew $load] $quantity]
                    set predicted [gw::table::lookup $table $slew $load]
                    if {[gw::table::exceeds $predicted $direct $refine_pct $refine_ps]} {
                        set new_loads [gw::table::insert $new_loads $load]
                    }
                }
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
