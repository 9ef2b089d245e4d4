# late derates per cell and input edge from the fresh and aged libraries
namespace eval gw::derate {
    # chain of reference receivers
    variable chain_limit 8
    variable chain_settled 0.01
}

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

# Stages of the reference receiver by input edge, as a dict edge ->
# {delay transition output}: INVx1 A to Y, whose rising input gives its
# cell_fall and fall_transition. Every table is checked here once, because
# the chain reads them many times.
proc gw::derate::receiver_stages {receiver} {
    set cell [dict get $receiver cell]
    set stages [dict create]
    foreach edge {rise fall} {
        foreach timing [dict get $receiver timings] {
            foreach table {cell_rise cell_fall} {
                if {[dict exists $stages $edge] || ![dict exists $timing tables $table]
                        || $edge ni [input_edges $timing $table]} continue
                set output [output_edge $table]
                if {![dict exists $timing tables ${output}_transition]} {
                    gw::fail DERATE "the receiver $cell has no ${output}_transition beside its $table"
                }
                set delay [dict get $timing tables $table]
                set transition [dict get $timing tables ${output}_transition]
                foreach {name grid} [list $table $delay ${output}_transition $transition] {
                    if {[catch {gw::table::check $grid} message]} {
                        gw::fail DERATE "the receiver $cell: $name: $message"
                    }
                }
                dict set stages $edge [list $delay $transition $output]
            }
        }
        if {![dict exists $stages $edge]} {
            gw::fail DERATE "the receiver $cell has no delay table for a $edge input"
        }
    }
    return $stages
}

# One receiver stage driven by the fresh and the aged edge, as {difference
# fresh aged output}: its delay difference and its two output transitions.
proc gw::derate::Stage {stages edge fresh aged load} {
    lassign [dict get $stages $edge] delay transition output
    list [expr {[gw::table::value $delay $aged $load] - [gw::table::value $delay $fresh $load]}] \
        [gw::table::value $transition $fresh $load] [gw::table::value $transition $aged $load] $output
}

# Delay difference from stage done+1 to the end of the chain with every stage
# at one load, as {term done}.
proc gw::derate::Tail {stages edge fresh aged load done} {
    variable chain_limit
    variable chain_settled
    set term 0.0
    while 1 {
        lassign [Stage $stages $edge $fresh $aged $load] difference fresh aged edge
        set term [expr {$term + $difference}]
        incr done
        if {abs($aged - $fresh) < $chain_settled || $done >= $chain_limit} break
    }
    list $term $done
}

# Load of the next stage: the receiver's index load whose chain to the end
# gives the most delay difference. Ties keep the smaller load.
proc gw::derate::NextLoad {stages edge fresh aged done} {
    set best ""
    foreach load [dict get [lindex [dict get $stages $edge] 0] index_2] {
        set term [lindex [Tail $stages $edge $fresh $aged $load $done] 0]
        if {$best eq "" || $term > $most} {
            set best $load
            set most $term
        }
    }
    return $best
}

# Delay that the aged output slew adds down a chain of reference receivers,
# as {term stages loads}. The first stage sees the cell's own load, and the
# chain stops once the two transitions differ by less than chain_settled ps
# or after chain_limit stages. A faster aged edge adds nothing, because it
# may not buy back delay in a late check.
proc gw::derate::chain {stages edge fresh aged load} {
    variable chain_limit
    variable chain_settled
    if {$aged <= $fresh} { return [list 0.0 0 {}] }
    set term 0.0
    set done 0
    set loads {}
    while 1 {
        lappend loads $load
        lassign [Stage $stages $edge $fresh $aged $load] difference fresh aged edge
        set term [expr {$term + $difference}]
        incr done
        if {abs($aged - $fresh) < $chain_settled || $done >= $chain_limit} break
        set load [NextLoad $stages $edge $fresh $aged $done]
    }
    list [expr {max(0.0, $term)}] $done $loads
}

# Ratio of one delay table at one slew and load, as a dict with ratio, own
# (aged over fresh delay), term (the chain's delay in ps) and stages.
proc gw::derate::ratio_at {before after stages table slew load} {
    set fresh [gw::table::lookup [dict get $before $table] $slew $load]
    set aged [gw::table::lookup [dict get $after $table] $slew $load]
    if {![gw::is_number $fresh] || ![gw::is_number $aged] || $fresh <= 0} {
        gw::fail DERATE "$table at $slew ps and $load fF is not a positive delay"
    }

    # aged output slew down the chain
    set output [output_edge $table]
    set transition ${output}_transition
    set fresh_slew [gw::table::lookup [dict get $before $transition] $slew $load]
    set aged_slew [gw::table::lookup [dict get $after $transition] $slew $load]
    lassign [chain $stages $output $fresh_slew $aged_slew $load] term count

    dict create ratio [expr {($aged + $term) / $fresh}] own [expr {double($aged) / $fresh}] \
        term $term stages $count
}

# Axes of a grid on which a point lies more than one interval past either
# end, as a list of index_1 and index_2.
proc gw::derate::past_axes {grid slew load} {
    set axes {}
    foreach axis {index_1 index_2} value [list $slew $load] {
        set index [dict get $grid $axis]
        set low [expr {2.0 * [lindex $index 0] - [lindex $index 1]}]
        set high [expr {2.0 * [lindex $index end] - [lindex $index end-1]}]
        if {$value < $low || $value > $high} { lappend axes $axis }
    }
    return $axes
}

# Ratio of the aged to the fresh slope of the end interval that a point lies
# past, the greatest over the axes given. The other coordinate is held in its
# own index when it lies past too. The ratio of two straight lines moves one
# way from the end of the table to this value, so it bounds every point
# beyond.
proc gw::derate::slope_ratio {before after table axes slew load} {
    set grid [dict get $before $table]
    set point [dict create index_1 $slew index_2 $load]
    set greatest 0.0
    foreach axis $axes {
        set index [dict get $grid $axis]
        set value [dict get $point $axis]
        set ends [expr {$value > [lindex $index end] ? [lrange $index end-1 end] : [lrange $index 0 1]}]
        set other [expr {$axis eq "index_1" ? "index_2" : "index_1"}]
        set held [dict get $point $other]
        if {$other in $axes} {
            set range [dict get $grid $other]
            set held [expr {min(max($held, [lindex $range 0]), [lindex $range end])}]
        }
        set slopes {}
        foreach side [list $before $after] {
            set values [lmap end $ends {
                gw::table::lookup [dict get $side $table] {*}[expr {$axis eq "index_1" ? [list $end $held] : [list $held $end]}]
            }]
            lappend slopes [expr {([lindex $values 1] - [lindex $values 0]) / ([lindex $ends 1] - [lindex $ends 0])}]
        }
        lassign $slopes fresh aged
        if {$fresh <= 0} {
            gw::fail DERATE [format "%s at %g ps and %g fF lies past the table, where its fresh delay does not grow along %s, so no ratio bounds it" \
                $table $slew $load $axis]
        }
        set greatest [expr {max($greatest, $aged / $fresh)}]
    }
    return $greatest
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

# Greatest ratio of a cell per input edge, as a dict edge -> a dict with
# ratio, own, term, stages, arc, table, slew, load and past, and slope and
# whole where past is 1. Without points
# every point of every delay table counts. points is a list of {from to
# from_edge to_edge slew load}, as a design uses them, and then only those
# count. A point more than one interval past a table takes the larger of the
# whole-table ratio of its edge, its own ratio and the slope ratio of the end
# interval. Its own ratio counts because at the low end the fresh line can
# near zero before the slope ratio is reached.
proc gw::derate::greatest {fresh aged stages {points ""}} {
    set cell [dict get $fresh cell]
    set best [dict create]
    set whole ""
    foreach timing [dict get $fresh timings] {
        if {![dict exists $timing tables cell_rise] && ![dict exists $timing tables cell_fall]} continue
        lassign [pair $fresh $aged $timing] before after
        set arc "[dict get $timing related_pin] to [dict get $timing pin]"

        foreach table {cell_rise cell_fall} {
            if {![dict exists $before $table]} continue
            set grid [dict get $before $table]
            set edges [input_edges $timing $table]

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
                            && $from_edge in $edges} {
                        lappend where $slew $load
                    }
                }
            }

            foreach {slew load} $where {
                if {[catch {ratio_at $before $after $stages $table $slew $load} found]} {
                    gw::fail DERATE "$cell: $arc $found"
                }
                dict set found arc $arc
                dict set found table $table
                dict set found slew $slew
                dict set found load $load
                dict set found past 0

                # far past the table
                set axes [past_axes $grid $slew $load]
                if {[llength $axes]} {
                    if {$whole eq ""} { set whole [greatest $fresh $aged $stages] }
                    if {[catch {slope_ratio $before $after $table $axes $slew $load} slope]} {
                        gw::fail DERATE "$cell: $arc $slope"
                    }
                    dict set found past 1
                    dict set found slope $slope
                }

                foreach edge $edges {
                    set entry $found
                    if {[dict get $found past]} {
                        dict set entry whole [dict get $whole $edge ratio]
                        dict set entry ratio [expr {max([dict get $found ratio], $slope, [dict get $entry whole])}]
                    }
                    if {![dict exists $best $edge] || [dict get $entry ratio] > [dict get $best $edge ratio]} {
                        dict set best $edge $entry
                    }
                }
            }
        }
    }
    if {$points eq "" && [dict size $best] == 0} { gw::fail DERATE "$cell has no delay table" }
    return $best
}

# Points of a design that lie more than one interval past the delay table
# they are looked up in.
proc gw::derate::past_count {fresh points} {
    set count 0
    foreach point $points {
        lassign $point from to from_edge to_edge slew load
        set table cell_$to_edge
        foreach timing [dict get $fresh timings] {
            if {[dict get $timing related_pin] ne $from || [dict get $timing pin] ne $to
                    || ![dict exists $timing tables $table] || $from_edge ni [input_edges $timing $table]} continue
            if {[llength [past_axes [dict get $timing tables $table] $slew $load]]} {
                incr count
                break
            }
        }
    }
    return $count
}
