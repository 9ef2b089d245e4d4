# age report of the increase of every table from fresh to aged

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
