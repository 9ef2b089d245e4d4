# ageing: every arc of the fresh library again, on netlists with a gate source per PMOS
namespace eval gw::age {}

# fresh timing of one arc
proc gw::age::fresh_timing {result pin related type when} {
    foreach timing [dict get $result timings] {
        if {[dict get $timing pin] eq $pin && [dict get $timing related_pin] eq $related
            && [dict get $timing timing_type] eq $type && [dict get $timing when] eq $when} {
            return $timing
        }
    }
    gw::fail AGE "[dict get $result cell]: the fresh library has no $type arc from $related to $pin[expr {$when ne "" ? " when $when" : ""}]"
}

# fresh case table on the kit grid
proc gw::age::fresh_case {cell cases timing_type when edge test index_1 {index_2 ""}} {
    if {[catch {gw::char::find_case $cases $timing_type $when $edge $test} case]} {
        gw::fail AGE "$cell: $case in the fresh case file"
    }
    set grid [list [dict get $case index_1] [expr {[dict exists $case index_2] ? [dict get $case index_2] : ""}]]
    if {![same_index [lindex $grid 0] $index_1] || ![same_index [lindex $grid 1] $index_2]} {
        set name "$timing_type[expr {$when ne "" ? " when $when" : ""}] $edge $test"
        gw::fail AGE "$cell: the fresh case table of $name lies on another grid than the kit's"
    }
    return [dict get $case values]
}

proc gw::age::same_index {first second} {
    if {[llength $first] != [llength $second]} { return 0 }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b), 1.0)} { return 0 }
    }
    return 1
}

# Runs every table on its fresh grid and adds no points, so the aged tables
# keep exactly the fresh indexes.
proc gw::age::delay_arc {context arc fresh_tables} {
    set grid [dict create]
    set tables [dict create]
    foreach quantity [gw::char::arc_quantities $arc] {
        if {![dict exists $fresh_tables $quantity]} {
            gw::fail AGE "[dict get $context cell]: the fresh arc from [dict get $arc related_pin] has no $quantity table"
        }
        set slews [dict get $fresh_tables $quantity index_1]
        set loads [dict get $fresh_tables $quantity index_2]
        gw::char::run_delay_points $context $arc grid $slews $loads
        dict set tables $quantity [gw::char::table_from_grid $grid $quantity $slews $loads]
    }
    return [dict create arc $arc tables $tables added {} points [dict size $grid]]
}

# Guess for an aged point: its fresh value moved by the shift ageing gave the
# points before it. Inside the table the shift comes from the plane through
# the left, upper and upper-left neighbours; on the first row it is the left
# one's, on the first column the one above.
proc gw::age::seeded {fresh aged row column} {
    set start [lindex $fresh $row $column]
    set shift [list apply {{fresh aged row column} {
        expr {[lindex $aged $row $column] - [lindex $fresh $row $column]}
    }} $fresh $aged]
    if {$row > 0 && $column > 0} {
        return [expr {$start + [{*}$shift $row [expr {$column - 1}]] + [{*}$shift [expr {$row - 1}] $column]
            - [{*}$shift [expr {$row - 1}] [expr {$column - 1}]]}]
    }
    if {$column > 0} { return [expr {$start + [{*}$shift $row [expr {$column - 1}]]}] }
    if {$row > 0} { return [expr {$start + [{*}$shift [expr {$row - 1}] 0]}] }
    return $start
}

# Returns {rows counts} as char does, each search seeded from the fresh case.
proc gw::age::constraint_table {context spec edge case data_slews clock_slews fresh} {
    set rows {}
    set counts {}
    foreach data_slew $data_slews row [lsearch -all $data_slews *] {
        set ys {}
        set row_counts {}
        foreach clock_slew $clock_slews column [lsearch -all $clock_slews *] {
            set guess [seeded $fresh [linsert $rows end $ys] $row $column]
            lassign [gw::char::case_search $context $spec $edge $case $data_slew $clock_slew $guess \
                $::gw::char::constraint_step] value count
            lappend ys $value
            lappend row_counts $count
        }
        lappend rows $ys
        lappend counts $row_counts
    }
    return [list $rows $counts]
}

proc gw::age::pulse_table {context spec edge slews fresh} {
    set ys {}
    set counts {}
    foreach slew $slews index [lsearch -all $slews *] {
        set guess [seeded [list $fresh] [list $ys] 0 $index]
        lassign [gw::char::pulse_point $context $spec $edge $slew $guess] value count
        lappend ys $value
        lappend counts $count
    }
    return [list $ys $counts]
}

# Returns {label key script} per chain of runs. Look up every fresh table
# here, so that a missing one stops the command before any run. Results land
# where char keeps its own, for gw::char::assemble to collect.
proc gw::age::jobs {context fresh cases} {
    set cell [dict get $context cell]
    set jobs {}
    foreach part [gw::char::parts $context] {
        # run script per part kind
        dict with part {
            switch -- $kind {
                delay {
                    set when [gw::char::when_of $arc]
                    set timing [fresh_timing $fresh [dict get $arc pin] [dict get $arc related_pin] \
                        [dict get $arc type] $when]
                    set script [list gw::age::delay_arc $context $arc [dict get $timing tables]]
                }
                constraint {
                    set values [fresh_case $cell $cases [dict get $spec type] [gw::char::when_of $spec] $edge [dict get $case test] \
                        $data_slews $clock_slews]
                    set script [list gw::age::constraint_table $context $spec $edge $case \
                        $data_slews $clock_slews $values]
                }
                pulse {
                    set values [fresh_case $cell $cases min_pulse_width [dict get $spec when] $edge pulse $slews]
                    set script [list gw::age::pulse_table $context $spec $edge $slews $values]
                }
                capacitance { set script [list gw::char::capacitance $context $pin] }
            }
        }
        lappend jobs [list "$cell aged [dict get $part label]" [dict get $part key] $script]
    }
    return $jobs
}

proc gw::age::spawn {jobs} {
    foreach job $jobs {
        lassign $job label key script
        gw::pool::spawn $label [list gw::char::store results $key $script]
    }
}

# aged Liberty header comment
proc gw::age::origin {shift_file} {
    return "gatewear age from ngspice runs of the kit netlist with an NBTI gate source on every PMOS ([file tail $shift_file])"
}

# Only presence is checked here: the netlist writer checks that the shifts
# name every PMOS and nothing else.
proc gw::age::cell_shifts {shifts cell path} {
    if {![dict exists $shifts $cell]} {
        gw::fail AGE "$cell: the shift file $path holds no shift for any of its PMOS"
    }
    return [dict get $shifts $cell]
}

# aged less fresh per entry, in ps
proc gw::age::increases {fresh aged} {
    set values {}
    foreach first [concat {*}[dict get $fresh values]] second [concat {*}[dict get $aged values]] {
        if {$first eq "" || $second eq ""} { gw::fail AGE "fresh and aged tables differ in size" }
        lappend values [expr {$second - $first}]
    }
    return $values
}

proc gw::age::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} { gw::fail AGE "no values to take the median of" }
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# One row per table: {cell arc table median least greatest relative}.
# relative is the greatest increase in percent of the fresh value. Leave it
# empty for constraints, whose values may be near zero.
proc gw::age::summary {fresh aged} {
    set rows {}
    foreach timing [dict get $fresh timings] {
        set other [fresh_timing $aged [dict get $timing pin] [dict get $timing related_pin] \
            [dict get $timing timing_type] [dict get $timing when]]
        set arc "[dict get $timing related_pin] to [dict get $timing pin] [dict get $timing timing_type]"
        if {[dict get $timing when] ne ""} { append arc " when [dict get $timing when]" }

        # increases of each table
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
            if {![dict exists $timing tables $name]} continue
            if {![dict exists $other tables $name]} { gw::fail AGE "[dict get $fresh cell] $arc: the aged library has no $name" }
            set before [dict get $timing tables $name]
            set after [dict get $other tables $name]
            set changes [increases $before $after]
            set relative ""
            if {![string match *constraint $name]} {
                set relative [tcl::mathfunc::max {*}[lmap change $changes value [concat {*}[dict get $before values]] {
                    expr {100.0 * $change / $value}
                }]]
            }
            lappend rows [list [dict get $fresh cell] $arc $name [median $changes] \
                [tcl::mathfunc::min {*}$changes] [tcl::mathfunc::max {*}$changes] $relative]
        }
    }
    return $rows
}

proc gw::age::report {rows command commit} {
    set text "# Increase from fresh to aged\n\n"
    append text "Made by `$command` at commit $commit. Each entry is the aged table less the fresh one at the same point, "
    append text "over every point of the table, in ps. The last column is the greatest increase of a delay or slew "
    append text "relative to its fresh value at the same point.\n\n"
    append text "| cell | arc | table | median (ps) | least (ps) | greatest (ps) | greatest (%) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row cell arc name middle least greatest relative
        append text [format "| %s | %s | %s | %.2f | %.2f | %.2f | %s |\n" \
            [string map {_ASAP7_75t_R ""} $cell] [string map {| \\|} $arc] $name $middle $least $greatest \
            [expr {$relative eq "" ? "" : [format %.2f $relative]}]]
    }
    return $text
}
