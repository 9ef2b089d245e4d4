# late derates per cell and input edge from the fresh and aged libraries
namespace eval gw::derate {}

# edge of a delay table's output
proc gw::derate::output_edge {table} {
    expr {$table eq "cell_rise" ? "rise" : "fall"}
}

# Input edges that start a delay table. OpenSTA picks a cell-delay derate by
# the arc's input transition, not its output, so a -rise line of an inverter
# scales its cell_fall table.
proc gw::derate::input_edges {timing table} {
    switch -- [dict get $timing timing_type] {
        rising_edge { return rise }
        falling_edge { return fall }
    }
    set output [output_edge $table]
    switch -- [dict get $timing timing_sense] {
        positive_unate { return $output }
        negative_unate { return [expr {$output eq "rise" ? "fall" : "rise"}] }
    }
    return {rise fall}
}

# The receiver's delay table for an input edge: INVx1 A to Y, whose rising
# input gives its cell_fall.
proc gw::derate::receiver_table {receiver edge} {
    foreach timing [dict get $receiver timings] {
        foreach table {cell_rise cell_fall} {
            if {[dict exists $timing tables $table] && $edge in [input_edges $timing $table]} {
                return [dict get $timing tables $table]
            }
        }
    }
    gw::fail DERATE "the receiver [dict get $receiver cell] has no delay table for a $edge input"
}

# Ratio of one delay table at one slew and load, as {ratio own term}. own is
# aged over fresh delay. term is the increase in ps that the aged output slew
# causes in the receiver at the same load, never below zero, because a faster
# aged edge is not allowed to buy back delay in a late check.
proc gw::derate::ratio_at {before after receiver table slew load} {
    set fresh [gw::table::lookup [dict get $before $table] $slew $load]
    set aged [gw::table::lookup [dict get $after $table] $slew $load]
    if {![gw::is_number $fresh] || ![gw::is_number $aged] || $fresh <= 0} {
        gw::fail DERATE "$table at $slew ps and $load fF is not a positive delay"
    }

    # receiver at the fresh and the aged output slew
    set output [output_edge $table]
    set transition ${output}_transition
    set fresh_slew [gw::table::lookup [dict get $before $transition] $slew $load]
    set aged_slew [gw::table::lookup [dict get $after $transition] $slew $load]
    set next [receiver_table $receiver $output]
    set term [expr {max(0.0, [gw::table::lookup $next $aged_slew $load] - [gw::table::lookup $next $fresh_slew $load])}]

    list [expr {($aged + $term) / $fresh}] [expr {double($aged) / $fresh}] $term
}

# Fresh and aged tables of one timing, on one grid, with their transitions.
proc gw::derate::pair {fresh aged timing} {
    set cell [dict get $fresh cell]
    set arc "[dict get $timing related_pin] to [dict get $timing pin]"
    set other [gw::age::fresh_timing $aged [dict get $timing pin] [dict get $timing related_pin] \
        [dict get $timing timing_type] [dict get $timing when]]
    set before [dict create]
    set after [dict create]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $timing tables $table]} continue
        foreach {side source} [list fresh $timing aged $other] {
            if {![dict exists $source tables $table]} {
                gw::fail DERATE "$cell: the $side library has no $table from $arc"
            }
        }
        set one [dict get $timing tables $table]
        set two [dict get $other tables $table]
        foreach axis {index_1 index_2} {
            if {![gw::age::same_index [dict get $one $axis] [dict get $two $axis]]} {
                gw::fail DERATE "$cell: $table from $arc has another $axis in the aged library"
            }
        }
        dict set before $table $one
        dict set after $table $two
    }
    foreach table {cell_rise cell_fall} transition {rise_transition fall_transition} {
        if {[dict exists $before $table] && ![dict exists $before $transition]} {
            gw::fail DERATE "$cell: $table from $arc has no $transition beside it"
        }
    }
    list $before $after
}

# Greatest ratio of a cell per input edge, as a dict edge -> {ratio own term
# arc table slew load}. Without points every point of every delay table
# counts. points is a list of {from to from_edge to_edge slew load}, as a
# design uses them, and then only those count.
proc gw::derate::greatest {fresh aged receiver {points ""}} {
    set cell [dict get $fresh cell]
    set best [dict create]
    foreach timing [dict get $fresh timings] {
        if {![dict exists $timing tables cell_rise] && ![dict exists $timing tables cell_fall]} continue
        lassign [pair $fresh $aged $timing] before after
        set arc "[dict get $timing related_pin] to [dict get $timing pin]"

        foreach table {cell_rise cell_fall} {
            if {![dict exists $before $table]} continue
            set grid [dict get $before $table]

            # grid points, or the design's points of this arc and edge
            set where {}
            if {$points eq ""} {
                foreach slew [dict get $grid index_1] {
                    foreach load [dict get $grid index_2] { lappend where $slew $load }
                }
            } else {
                set output [output_edge $table]
                foreach point $points {
                    lassign $point from to from_edge to_edge slew load
                    if {$from eq [dict get $timing related_pin] && $to eq [dict get $timing pin] && $to_edge eq $output
                            && $from_edge in [input_edges $timing $table]} {
                        lappend where $slew $load
                    }
                }
            }

            foreach {slew load} $where {
                if {[catch {ratio_at $before $after $receiver $table $slew $load} found]} {
                    gw::fail DERATE "$cell: $arc $found"
                }
                foreach edge [input_edges $timing $table] {
                    if {![dict exists $best $edge] || [lindex $found 0] > [lindex [dict get $best $edge] 0]} {
                        dict set best $edge [concat $found [list $arc $table $slew $load]]
                    }
                }
            }
        }
    }
    if {$points eq "" && [dict size $best] == 0} { gw::fail DERATE "$cell has no delay table" }
    return $best
}

# Arcs of a design's points that the cell lacks, as text, or "".
proc gw::derate::unknown_arcs {fresh points} {
    set known {}
    foreach timing [dict get $fresh timings] {
        foreach table {cell_rise cell_fall} {
            if {![dict exists $timing tables $table]} continue
            set output [output_edge $table]
            foreach edge [input_edges $timing $table] {
                lappend known [list [dict get $timing related_pin] [dict get $timing pin] $edge $output]
            }
        }
    }
    set missing {}
    foreach point $points {
        if {[lrange $point 0 3] ni $known} { lappend missing [lrange $point 0 3] }
    }
    join [lmap arc [lsort -unique $missing] {
        lassign $arc from to from_edge to_edge
        string cat "$from $from_edge to $to $to_edge"
    }] {, }
}

# Lookups of our cells in a design report, as a dict cell -> points.
# libraries maps each cell of the fresh folder to its merged library's name,
# results to its result. Lookups of other libraries are counted and left out.
proc gw::derate::design_points {report libraries results folder} {
    set points [dict create]
    set others 0
    dict for {library found} [gw::dcalc::read $report] {
        if {$library ni [dict values $libraries]} {
            incr others [llength [concat {*}[dict values $found]]]
            continue
        }
        dict for {cell list} $found {
            if {![dict exists $libraries $cell] || [dict get $libraries $cell] ne $library} {
                gw::fail DERATE "$report names $library/$cell, which $folder does not hold"
            }
            set missing [unknown_arcs [dict get $results $cell] $list]
            if {$missing ne ""} { gw::fail DERATE "$report has arcs of $cell that its library lacks: $missing" }
            dict lappend points $cell {*}$list
        }
    }
    gw::say "derate: $report holds [llength [concat {*}[dict values $points]]] delay lookups of our cells and $others of other libraries"
    return $points
}

# One set_timing_derate line per cell and input edge, a ratio below 1
# written as 1. worst maps cell to what greatest returned, libraries maps
# cell to the merged library holding it, and notes maps cell to a line on
# where its ratios were taken.
proc gw::derate::sdc {libraries worst command {notes {}}} {
    set lines [list "# Generated by `$command`" \
        "# Late cell derate per cell and input edge: the greatest ratio of aged delay, plus the increase" \
        "# that the aged output slew causes in an INVx1 at the same load, to fresh delay"]
    foreach cell [lsort [dict keys $worst]] {
        set library [dict get $libraries $cell]
        if {[dict exists $notes $cell]} { lappend lines "# $cell: [dict get $notes $cell]" }
        foreach edge {rise fall} {
            if {![dict exists $worst $cell $edge]} {
                lappend lines "# $cell $edge: no delay arc starts on a $edge of an input"
                continue
            }
            lassign [dict get $worst $cell $edge] ratio own term arc table slew load
            lappend lines [format "# %s %s: %s %s at %g ps and %g fF, delay ratio %.6f, slew term %.4f ps, ratio %.6f" \
                    $cell $edge $arc $table $slew $load $own $term $ratio] \
                [format "set_timing_derate -late -cell_delay -%s %.6f \[get_lib_cells %s/%s\]" \
                    $edge [expr {max($ratio, 1.0)}] $library $cell]
        }
    }
    return "[join $lines \n]\n"
}
